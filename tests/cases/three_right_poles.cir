* loop of three stages with negative resistors, so every pole is in the right half-plane
*loop triple cell=three_right_poles net=n0 driver=gthird:2

.subckt three_right_poles
gfirst 0 n1 n0 0 2.5m
rfirst n1 0 -1k
cfirst n1 0 1n
gsecond 0 n2 n1 0 2.5m
rsecond n2 0 -1k
csecond n2 0 1n
gthird 0 n0 n2 0 2.5m
rthird n0 0 -1k
cthird n0 0 1n
.ends three_right_poles

x1 three_right_poles
.end
