* nested lane for the flattening tests
.include netlist_cells.sp
.global vcc

.subckt stage a b y size=1
Xinv a mid vdd_stage inv
Xpair mid
+ b y yb tail pair gain=2
Vstage vdd_stage 0 1.2
Rtail tail 0 1k
Ry y 0 10k
.ends

XLane in ref out stage size = 2
Xspare ref in out2 stage $ second copy with its inputs swapped
