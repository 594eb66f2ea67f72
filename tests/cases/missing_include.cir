* one-pole loop whose deck includes a netlist that is not there
*loop single cell=one_pole net=n driver=gout:1
.include not_there.spice

.subckt one_pole
gout n 0 n 0 1m
rout n 0 1meg
cout n 0 1n
.ends one_pole

x1 one_pole
.end
