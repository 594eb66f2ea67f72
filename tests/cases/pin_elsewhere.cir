* one-pole loop with a probe on a pin of another net
*loop single cell=one_pole net=n driver=gout:2

.subckt one_pole
gout n 0 n 0 1m  $ output pin 1, sensing pins 3 and 4
rout n 0 1meg
cout n 0 1n
.ends one_pole

x1 one_pole
.end
