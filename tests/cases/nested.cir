* one-pole loop opened at a port net one level down
*loop inner cell=stage path=xw.xs net=out driver=gout:1

.subckt stage in out
gout out 0 in 0 1m
.ends stage

.subckt wrap
xs mid mid stage
rload mid 0 1meg
cload mid 0 1n
.ends wrap

xw wrap
.end
