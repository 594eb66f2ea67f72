* one-pole loop whose operating point check cannot hold
*loop single cell=one_pole net=n driver=gout:1
*check level 0.5 1.5 v(x1.n)

.subckt one_pole
gout n 0 n 0 1m
rout n 0 1meg
cout n 0 1n
.ends one_pole

x1 one_pole
.end
