* 8:4 CML serialiser

.subckt ser8to4
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ ckp ckn f0p f0n f1p f1n f2p f2n f3p f3n bias vcc vss

* stream 0, sel4 0 first and sel4 4 second
Xlatch_a0 s0p s0n ckn ckp a0p a0n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xlatch_b0 s4p s4n ckn ckp b0p b0n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xlatch_c0 b0p b0n ckp ckn c0p c0n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xmux0 a0p a0n c0p c0n ckp ckn f0p f0n bias vcc vss cml_mux tail=4 load=4.1u    ; 0.4 mA, 225 mV swing

* stream 1, sel4 1 first and sel4 5 second
Xlatch_a1 s1p s1n ckn ckp a1p a1n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xlatch_b1 s5p s5n ckn ckp b1p b1n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xlatch_c1 b1p b1n ckp ckn c1p c1n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xmux1 a1p a1n c1p c1n ckp ckn f1p f1n bias vcc vss cml_mux tail=4 load=4.1u    ; 0.4 mA, 225 mV swing

* stream 2, sel4 2 first and sel4 6 second
Xlatch_a2 s2p s2n ckn ckp a2p a2n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xlatch_b2 s6p s6n ckn ckp b2p b2n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xlatch_c2 b2p b2n ckp ckn c2p c2n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xmux2 a2p a2n c2p c2n ckp ckn f2p f2n bias vcc vss cml_mux tail=4 load=4.1u    ; 0.4 mA, 225 mV swing

* stream 3, sel4 3 first and sel4 7 second
Xlatch_a3 s3p s3n ckn ckp a3p a3n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xlatch_b3 s7p s7n ckn ckp b3p b3n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xlatch_c3 b3p b3n ckp ckn c3p c3n bias vcc vss cml_latch tail=4 load=4.1u    ; 0.4 mA, 225 mV swing
Xmux3 a3p a3n c3p c3n ckp ckn f3p f3n bias vcc vss cml_mux tail=4 load=4.1u    ; 0.4 mA, 225 mV swing

* local clock spread, wire load estimate of 400 um per side past 16 gates
Cw_ckp ckp vss 60f
Cw_ckn ckn vss 60f

* outputs to the 4:2 stage, wire load estimate of 100 um each
Cw_f0p f0p vss 15f
Cw_f0n f0n vss 15f
Cw_f1p f1p vss 15f
Cw_f1n f1n vss 15f
Cw_f2p f2p vss 15f
Cw_f2n f2n vss 15f
Cw_f3p f3p vss 15f
Cw_f3n f3n vss 15f

* latch to latch and latch to mux wires, wire load estimate of 20 um each
Cw_a0p a0p vss 3f
Cw_a0n a0n vss 3f
Cw_b0p b0p vss 3f
Cw_b0n b0n vss 3f
Cw_c0p c0p vss 3f
Cw_c0n c0n vss 3f
Cw_a1p a1p vss 3f
Cw_a1n a1n vss 3f
Cw_b1p b1p vss 3f
Cw_b1n b1n vss 3f
Cw_c1p c1p vss 3f
Cw_c1n c1n vss 3f
Cw_a2p a2p vss 3f
Cw_a2n a2n vss 3f
Cw_b2p b2p vss 3f
Cw_b2n b2n vss 3f
Cw_c2p c2p vss 3f
Cw_c2n c2n vss 3f
Cw_a3p a3p vss 3f
Cw_a3n a3n vss 3f
Cw_b3p b3p vss 3f
Cw_b3n b3n vss 3f
Cw_c3p c3p vss 3f
Cw_c3n c3n vss 3f

.ends ser8to4
