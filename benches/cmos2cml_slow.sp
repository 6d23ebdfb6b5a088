* cmos2cml tail headroom with vdd 60 mV low

* supplies, vdd 60 mV under the corner's value
Vvdd vdd 0 {vdd-0.06}
Vvcc vcc 0 {vcc}
Vvccl vccl 0 {vcc}
Vvddl vddl 0 {vdd}

* real bias block with its external resistor, on the corner's own supplies
* The FFE replica inputs sit at a divider of vcc near a predriver's high level, which
* keeps that loop quiet. It is not under test here.
Xbias vddl rext bias out_vcas vccl vddl 0 enh vcas vclamp ffe_bias pred pred pred pred pred pred bias
Rext rext 0 10k
Cext rext 0 2p
XRpd1 vccl pred 0 rppd w=1u l=16u b=0
XRpd2 pred 0 0 rppd w=1u l=24u b=0

* CMOS drive, 1.6 ns period through 100 ohm into kit inverters
Vdrv drv_src 0 PULSE(0 {vdd-0.06} 0.4n 133.3p 133.3p {800p-133.3p} 1.6n)
Rdrv drv_src drv 100
Xinv1 drvb drv vdd 0 sg13g2_inv_2
Xinv2 in drvb vdd 0 sg13g2_inv_2
Xinv3 inb drv vdd 0 sg13g2_inv_2

* wire load estimate of 50 um on each input
Cwin in 0 10f
Cwinb inb 0 10f

* converter under test
X1 in inb outp outn bias vcas vclamp vcc vdd 0 cmos2cml

* wire load estimate of 100 um on each output
Cwoutp outp 0 20f
Cwoutn outn 0 20f

* 8:4 latch clock at CML clock levels through 50 ohm
Vckp ckp_src 0 PULSE({vcc-1.075} {vcc-0.825} 0 66.7p 66.7p {400p-66.7p} 800p)
Rckp ckp_src ckp 50
Vckn ckn_src 0 PULSE({vcc-0.825} {vcc-1.075} 0 66.7p 66.7p {400p-66.7p} 800p)
Rckn ckn_src ckn 50

* next stage
Xload outp outn ckp ckn lqp lqn bias vccl 0 cml_latch

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.tran 5p 8n

* levels in the middle of each half period
.meas tran src_high FIND v(x1.src) AT=5.8n
.meas tran src_low FIND v(x1.src) AT=6.6n
.meas tran outp_high FIND v(outp) AT=5.8n
.meas tran outp_low FIND v(outp) AT=6.6n
.meas tran outn_high FIND v(outn) AT=6.6n
.meas tran outn_low FIND v(outn) AT=5.8n
.meas tran tail_headroom_v param='min(src_high,src_low)'
.meas tran tail_headroom_edge_v MIN v(x1.src) FROM=4.8n TO=8n
.meas tran swing_mv param='1e3*min(outp_high-outp_low,outn_high-outn_low)'
.meas tran vcc_level FIND v(vcc) AT=5.8n
.meas tran high_level_drop_mv param='1e3*(vcc_level-max(outp_high,outn_high))'

.end
