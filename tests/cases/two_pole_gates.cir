* the two-pole loop of two_pole.cir with its first stage split in two, opened at every gate on n0
*loop double cell=two_pole net=n0 load=*:g

.subckt half_stage d g
gstage d 0 g 0 0.5m
.ends half_stage

.subckt two_pole
xfirst_a n1 n0 half_stage
xfirst_b n1 n0 half_stage
rfirst n1 0 1meg
cfirst n1 0 1n
gback 0 n0 n1 0 1m
rback n0 0 1k
cback n0 0 1.4147n
* a gate on another net stays where it is
xbystander n2 n1 half_stage
rbystander n2 0 1k
.ends two_pole

x1 two_pole
.end
