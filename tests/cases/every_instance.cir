* one loop line covering both instances of a subcircuit
*loop double cell=two_pole_set path=* net=n0 driver=gback:2

.subckt two_pole_set cback=1n
gfirst n1 0 n0 0 1m
rfirst n1 0 1meg
cfirst n1 0 1n
gback 0 n0 n1 0 1m
rback n0 0 1k
cback n0 0 {cback}
.ends two_pole_set

x1 two_pole_set cback=1.4147n
x2 two_pole_set cback=0.1n
.end
