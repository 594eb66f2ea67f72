* a sound one-pole loop listed after one with the feedback sign turned over
*loop turned cell=one_pole_turned net=n driver=gout:2
*loop sound cell=one_pole net=n driver=gout:1

.subckt one_pole
gout n 0 n 0 1m
rout n 0 1meg
cout n 0 1n
.ends one_pole

.subckt one_pole_turned
gout 0 n n 0 1m
rout n 0 1meg
cout n 0 1n
.ends one_pole_turned

x1 one_pole_turned
x2 one_pole
.end
