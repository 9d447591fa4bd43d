* The nmos hv model alone, cut to the flicker parameters
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ nfalw         =  1e+24                       nfblw         =  1e+07
+ nfclw         = -3e-08                       efo           =  1.0                         lintnoi       = -3e-08
+ efedgeo       =  1.0                         saref         =  1e-06
