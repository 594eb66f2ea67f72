* a loop opened at every gate of a net that has none
*loop double cell=two_pole net=n0 load=*:g

.subckt two_pole
gfirst n1 0 n0 0 1m
rfirst n1 0 1meg
cfirst n1 0 1n
gback 0 n0 n1 0 1m
rback n0 0 1k
cback n0 0 1.4147n
.ends two_pole

x1 two_pole
.end
