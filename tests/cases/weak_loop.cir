* one-pole loop of ideal elements whose gain stays below 1
*loop single cell=one_pole net=n driver=gout:1

.subckt one_pole
gout n 0 n 0 1m
rout n 0 500
cout n 0 1n
.ends one_pole

x1 one_pole
.end
