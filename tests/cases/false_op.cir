* one-pole loop beside a node at a voltage no supply reaches
*loop single cell=one_pole net=n driver=gout:1

.subckt one_pole
gout n 0 n 0 1m
rout n 0 1meg
cout n 0 1n
.ends one_pole

x1 one_pole
vhigh high 0 150
rhigh high 0 1k
.end
