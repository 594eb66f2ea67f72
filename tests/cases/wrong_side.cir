* one-pole loop with the probe sides named the wrong way round
*loop single cell=one_pole net=n load=gout:1

.subckt one_pole
gout n 0 n 0 1m
rout n 0 1meg
cout n 0 1n
.ends one_pole

x1 one_pole
.end
