* resistor stand-ins for the kit devices, for naming runs only
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
R1 d s 10k
R2 g b 100k
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
R1 d s 10k
R2 g b 100k
.ends
.subckt npn13G2 c b e bn Nx=1
R1 c e 1k
R2 b e 10k
R3 e bn 100k
.ends
.subckt rppd a b bn w=1u l=1u b=0
R1 a b 500
.ends
.subckt cap_cmim p n w=1u l=1u
C1 p n 10f
.ends
