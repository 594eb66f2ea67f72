* common-mode loop of a differential pair of nodes, the two-pole answer of two_pole.cir
*loop pair cell=cm_pair net=p,n load=gsense_p:3,gsense_n:3

.subckt cm_pair
* detector: m takes 1 mS times the mean of p and n
gsense_p 0 m p 0 0.5m
gsense_n 0 m n 0 0.5m
rm m 0 1meg
cm m 0 1n
* correction: each node is pulled down by 1 mS times m
gback_p p 0 m 0 1m
gback_n n 0 m 0 1m
rp p 0 1k
cp p 0 1.4147n
rn n 0 1k
cn n 0 1.4147n
* differential load, which the common mode never sees
rpn p n 3k
.ends cm_pair

x1 cm_pair
.end
