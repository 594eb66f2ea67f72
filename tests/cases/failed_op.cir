* one-pole loop beside a branch with no operating point
*loop single cell=one_pole net=n driver=gout:1

.subckt one_pole
gout n 0 n 0 1m
rout n 0 1meg
cout n 0 1n
.ends one_pole

x1 one_pole
brunaway b 0 v=exp(50*v(b))
rrunaway b 0 1
.end
