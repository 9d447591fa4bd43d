Switched RC sampling white trrandom noise

* Set the source, the RC and the clock
* trrandom holds a Gaussian value of rms na for nt, so its one-sided density is
* 2 na^2 nt sinc^2(f nt). With fp nt = 0.01 the RC sees tanh(pi fp nt) over
* pi fp nt of the flat density's variance, 0.03 % less.
.param na=1 nt=1n fp=10meg c=1p periods=640
.param twopi=6.283185307179586
.param r={1/(twopi*fp*c)} tau={r*c}
.param track={6*tau} hold={tau/2} period={track+hold}

* Set the seed and keep only the hold midpoints
* trrandom repeats for a given rndseed; trnoise does not in ngspice-45, whose
* Gaussian pool for it is filled from the process id. Loosen trtol, since the noise breakpoints already hold the step below
* tau/40 and the default rejects a step in every fifteen.
.option rndseed=7 interp trtol=20

* Build one channel
* Each channel has its own source, so the 32 channels give 32 independent
* sequences from one transient whose time steps they share.
.subckt channel out clock
vnoise in 0 dc 0 trrandom(2 {nt} 0 {na} 0)
rfilter in mid {r}
strack mid out clock 0 ideal
chold out 0 {c}
.ends

* Open the switches for the last half tau of each period
vclock clock 0 pulse(1 0 {track} 1p 1p {hold-2p} {period})
.model ideal sw vt=0.5 vh=0 ron=1m roff=1e15

* Place the channels
x1 out1 clock channel
x2 out2 clock channel
x3 out3 clock channel
x4 out4 clock channel
x5 out5 clock channel
x6 out6 clock channel
x7 out7 clock channel
x8 out8 clock channel
x9 out9 clock channel
x10 out10 clock channel
x11 out11 clock channel
x12 out12 clock channel
x13 out13 clock channel
x14 out14 clock channel
x15 out15 clock channel
x16 out16 clock channel
x17 out17 clock channel
x18 out18 clock channel
x19 out19 clock channel
x20 out20 clock channel
x21 out21 clock channel
x22 out22 clock channel
x23 out23 clock channel
x24 out24 clock channel
x25 out25 clock channel
x26 out26 clock channel
x27 out27 clock channel
x28 out28 clock channel
x29 out29 clock channel
x30 out30 clock channel
x31 out31 clock channel
x32 out32 clock channel

* Step from one hold midpoint to the next
* With interp ngspice writes its first point one step after tstart, so the
* file holds the midpoints of periods 1 to periods, one row each.
.tran {period} {track+hold/2+periods*period} {track+hold/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata samples.txt v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16) v(out17) v(out18) v(out19) v(out20) v(out21) v(out22) v(out23) v(out24) v(out25) v(out26) v(out27) v(out28) v(out29) v(out30) v(out31) v(out32)
.endc

.end
