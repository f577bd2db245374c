* agauss drawn again at every reset in plain ngspice, with no seed in the deck
.param rval=1k
.param rnom=agauss(rval, 100, 1)
v1 a 0 1
r1 a 0 {rnom}
.control
set num_threads=1
op
print -1/i(v1)
alterparam rval=1k
reset
op
print -1/i(v1)
alterparam rval=1k
reset
op
print -1/i(v1)
.endc
.end
