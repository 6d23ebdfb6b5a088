* Final stage, retiming latches and the three tap muxes

.subckt final_stage evenp evenn oddp oddn ckp ckn prep pren mainp mainn postp postn bias ffe_bias vcc vss

* latch bias, half bias line and half absolute unit
* The bias line follows 1/rppd, but the latch loads' contact resistance does not,
* and the sinks gain current at the fast corner, so on the bias line alone the
* swing rose 23% from slow_hot to fast_cold. The absolute unit holds while the
* loads move with rppd the other way, so an even blend of the two keeps the hold
* pairs under 0.3 V of Vbc at fast_cold and the swing up at slow_hot.
XMbl blend bias vss vss sg13_hv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMal blend ffe_bias vss vss sg13_hv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMpl blend blend vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u    ; long, so the 1:1 copy holds its ratio
XMpm latch_bias blend vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMdl latch_bias latch_bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u    ; two units carry the two blended ones
XClb latch_bias vss cap_cmim w=40u l=40u    ; 2.4 pF, holds the line against the eight tails' kick at each clock edge

* even retiming chain
* The first latch samples on the ck5g fall and each next one holds for
* another half period, so every latch is one UI later than the one before.
Xeven1 evenp evenn ckp ckn e1p e1n latch_bias vcc vss cml_latch tail=15 load=0.93u    ; 1.5 mA, 225 mV swing
Xeven2 e1p e1n ckn ckp e2p e2n latch_bias vcc vss cml_latch tail=15 load=0.93u    ; 1.5 mA, 225 mV swing
Xeven3 e2p e2n ckp ckn e3p e3n latch_bias vcc vss cml_latch tail=15 load=0.93u    ; 1.5 mA, 225 mV swing

* dummy, loads even3 as even3 loads even2
* Its outputs drive nothing, so their edges overshoot most of any latch's. A
* shorter load holds its hold pair's Vbc down and leaves its input as it was.
Xeven4 e3p e3n ckn ckp e4p e4n latch_bias vcc vss cml_latch tail=15 load=0.8u    ; 1.5 mA, 195 mV swing

* odd retiming chain
* xodd1 drives one latch alone and swings most, so its load is shorter, as xeven4's.
Xodd1 oddp oddn ckp ckn o1p o1n latch_bias vcc vss cml_latch tail=15 load=0.86u    ; 1.5 mA, 208 mV swing
Xodd2 o1p o1n ckn ckp o2p o2n latch_bias vcc vss cml_latch tail=15 load=0.93u    ; 1.5 mA, 225 mV swing
Xodd3 o2p o2n ckp ckn o3p o3n latch_bias vcc vss cml_latch tail=15 load=0.93u    ; 1.5 mA, 225 mV swing
Xodd4 o3p o3n ckn ckp o4p o4n latch_bias vcc vss cml_latch tail=15 load=0.93u    ; 1.5 mA, 225 mV swing

* tap muxes, even bit first, each one UI after the one before
Xmux_pre e1p e1n o2p o2n ckn ckp prep pren bias vcc vss final_mux
Xmux_main e2p e2n o3p o3n ckp ckn mainp mainn bias vcc vss final_mux
Xmux_post e3p e3n o4p o4n ckn ckp postp postn bias vcc vss final_mux

* local clock spread, wire load estimate of 300 um per side past 11 gates
Cw_ckp ckp vss 45f
Cw_ckn ckn vss 45f

* latch to latch and latch to mux wires, wire load estimate of 30 um each
Cw_o1p o1p vss 5f
Cw_o1n o1n vss 5f
Cw_e1p e1p vss 5f
Cw_e1n e1n vss 5f
Cw_e2p e2p vss 5f
Cw_e2n e2n vss 5f
Cw_e3p e3p vss 5f
Cw_e3n e3n vss 5f
Cw_o2p o2p vss 5f
Cw_o2n o2n vss 5f
Cw_o3p o3p vss 5f
Cw_o3n o3n vss 5f
Cw_o4p o4p vss 5f
Cw_o4n o4n vss 5f

* outputs to the predrivers, wire load estimate of 50 um each
Cw_prep prep vss 8f
Cw_pren pren vss 8f
Cw_mainp mainp vss 8f
Cw_mainn mainn vss 8f
Cw_postp postp vss 8f
Cw_postn postn vss 8f

.ends final_stage
