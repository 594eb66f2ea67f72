* one-pole loop with the corner header included
*loop single cell=one_pole net=n driver=gout:1
*check level -0.1 0.1 v(x1.n)
.include $SIGNOFF_HEADER

.subckt one_pole
gout n 0 n 0 {gm_value}
rout n 0 1meg
cout n 0 1n
.ends one_pole

x1 one_pole
.end
