* loop of three equal poles with too much gain, so it is unstable
*loop triple cell=three_poles net=n0 driver=gthird:1

.subckt three_poles
gfirst n1 0 n0 0 2.5m
rfirst n1 0 1k
cfirst n1 0 1n
gsecond n2 0 n1 0 2.5m
rsecond n2 0 1k
csecond n2 0 1n
gthird n0 0 n2 0 2.5m
rthird n0 0 1k
cthird n0 0 1n
.ends three_poles

x1 three_poles
.end
