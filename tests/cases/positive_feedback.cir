* one-pole loop of ideal elements with the feedback sign turned over
*loop single cell=one_pole net=n driver=gout:2

.subckt one_pole
gout 0 n n 0 1m
rout n 0 1meg
cout n 0 1n
.ends one_pole

x1 one_pole
.end
