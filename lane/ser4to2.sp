* 4:2 CML serialiser

.subckt ser4to2 f0p f0n f1p f1n f2p f2n f3p f3n ckp ckn evenp evenn oddp oddn bias vcc vss

* even stream, 8:4 stream 0 first and 2 second
Xlatch_ae f0p f0n ckp ckn aep aen bias vcc vss cml_latch tail=8 load=1.95u    ; 0.8 mA, 225 mV swing
Xlatch_be f2p f2n ckp ckn bep ben bias vcc vss cml_latch tail=8 load=1.95u    ; 0.8 mA, 225 mV swing
Xlatch_ce bep ben ckn ckp cep cen bias vcc vss cml_latch tail=8 load=1.95u    ; 0.8 mA, 225 mV swing
Xmux_e aep aen cep cen ckn ckp evenp evenn bias vcc vss cml_mux tail=8 load=1.95u    ; 0.8 mA, 225 mV swing

* odd stream, 8:4 stream 1 first and 3 second
Xlatch_ao f1p f1n ckp ckn aop aon bias vcc vss cml_latch tail=8 load=1.95u    ; 0.8 mA, 225 mV swing
Xlatch_bo f3p f3n ckp ckn bop bon bias vcc vss cml_latch tail=8 load=1.95u    ; 0.8 mA, 225 mV swing
Xlatch_co bop bon ckn ckp cop con bias vcc vss cml_latch tail=8 load=1.95u    ; 0.8 mA, 225 mV swing
Xmux_o aop aon cop con ckn ckp oddp oddn bias vcc vss cml_mux tail=8 load=1.95u    ; 0.8 mA, 225 mV swing

* local clock spread, wire load estimate of 200 um per side past 8 gates
Cw_ckp ckp vss 30f
Cw_ckn ckn vss 30f

* outputs to the final stage, wire load estimate of 100 um each
Cw_evenp evenp vss 15f
Cw_evenn evenn vss 15f
Cw_oddp oddp vss 15f
Cw_oddn oddn vss 15f

* latch to latch and latch to mux wires, wire load estimate of 20 um each
Cw_aep aep vss 3f
Cw_aen aen vss 3f
Cw_bep bep vss 3f
Cw_ben ben vss 3f
Cw_cep cep vss 3f
Cw_cen cen vss 3f
Cw_aop aop vss 3f
Cw_aon aon vss 3f
Cw_bop bop vss 3f
Cw_bon bon vss 3f
Cw_cop cop vss 3f
Cw_con con vss 3f

.ends ser4to2
