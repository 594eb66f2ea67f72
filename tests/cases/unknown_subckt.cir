* one-pole loop beside an instance of a subcircuit that no file defines
*loop single cell=one_pole net=n driver=gout:1

.subckt one_pole
gout n 0 n 0 1m
rout n 0 1meg
cout n 0 1n
.ends one_pole

x1 one_pole
x2 a b not_defined
.end
