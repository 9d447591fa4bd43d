Switched RC writing a vector it does not have

* Set the source, the RC and the clock
.param na=1 nt=1n fp=10meg c=1p
.param twopi=6.283185307179586
.param r={1/(twopi*fp*c)}
.option rndseed=7 interp

* Build one channel
vnoise in 0 dc 0 trrandom(2 {nt} 0 {na} 0)
rfilter in mid {r}
strack mid out clock 0 ideal
chold out 0 {c}
vclock clock 0 pulse(1 0 96n 1p 1p 6n 104n)
.model ideal sw vt=0.5 vh=0 ron=1m roff=1e15

.tran 104n 1.1u 99n

* Ask for a node the circuit lacks
* ngspice reports this and still exits with status 0.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata samples.txt v(nowhere)
.endc

.end
