* Phase buffer

.subckt phase_buffer in out vdd vss

* input stage, light load on the 100 ohm source
XMp1 mid in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.2p ad=1.2p ps=9.6u pd=9.6u
XMn1 mid in vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.45p ad=0.45p ps=3.9u pd=3.9u

* output stage, eight sel4 clock inputs and about 500 um of wire
XMp2 out mid vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=3.6p ad=3.6p ps=31.2u pd=31.2u
XMn2 out mid vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=1.8p ad=1.8p ps=15.6u pd=15.6u

.ends phase_buffer
