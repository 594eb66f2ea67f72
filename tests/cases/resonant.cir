* loop of ideal elements whose gain rises above 1 again at a resonance
*loop resonant cell=resonant_loop net=n0 driver=gback:2

.subckt resonant_loop
gfirst n1 0 n0 0 1m
rfirst n1 0 1meg
cfirst n1 0 1n
ebuffer n2 0 n1 0 1
rtank n2 n3 132.63
ltank n3 n4 158.31u
ctank n4 0 1n
gback 0 n0 n4 0 1m
rback n0 0 1k
.ends resonant_loop

x1 resonant_loop
.end
