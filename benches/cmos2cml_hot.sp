cmos2cml thin-oxide stress, hot with both supplies high

* supplies
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
Vvccl vccl 0 {vcc}
Vvddl vddl 0 {vdd}

* real bias block with its external resistor
* The FFE replica inputs sit at a divider of vcc near a predriver's high level, which
* keeps that loop quiet. It is not under test here.
Xbias vddl rext bias vcas vccl vddl 0 enh c2c_vcas c2c_vclamp ffe_bias pred pred pred pred pred pred bias
Rext rext 0 10k
XRpd1 vccl pred 0 rppd w=1u l=16u b=0
XRpd2 pred 0 0 rppd w=1u l=24u b=0

* CMOS drive, 1.6 ns period through 100 ohm into kit inverters
Vdrv drv_src 0 PULSE(0 {vdd} 0.4n 133.3p 133.3p {800p-133.3p} 1.6n)
Rdrv drv_src drv 100
Xinv1 drvb drv vddl 0 sg13g2_inv_2
Xinv2 in drvb vddl 0 sg13g2_inv_2
Xinv3 inb drv vddl 0 sg13g2_inv_2

* wire load estimate of 50 um on each input
Cwin in 0 10f
Cwinb inb 0 10f

* converter under test
X1 in inb outp outn bias c2c_vcas c2c_vclamp vcc vdd 0 cmos2cml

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

.control
tran 2p 5.2n

* every terminal pair of both thin-oxide devices, after the first edge
let p1 = abs(v(x1.ein) - v(in))
let p2 = abs(v(x1.ein) - v(x1.src))
let p3 = abs(v(x1.ein))
let p4 = abs(v(in) - v(x1.src))
let p5 = abs(v(in))
let p6 = abs(v(x1.src))
let p7 = abs(v(x1.einb) - v(inb))
let p8 = abs(v(x1.einb) - v(x1.src))
let p9 = abs(v(x1.einb))
let p10 = abs(v(inb) - v(x1.src))
let p11 = abs(v(inb))
let lv = max(max(max(max(max(max(max(max(max(max(p1, p2), p3), p4), p5), p6), p7), p8), p9), p10), p11)
meas tran lv_peak max lv from=0.3n to=5.2n
meas tran drain_peak max v(x1.ein) from=0.3n to=5.2n

* cascode Vce and Vbc
let vce = max(v(outn) - v(x1.cep), v(outp) - v(x1.cen))
let vbc = max(v(c2c_vcas) - v(outn), v(c2c_vcas) - v(outp))
meas tran vce_peak max vce from=0.3n to=5.2n
meas tran vbc_peak max vbc from=0.3n to=5.2n

* swing and tail headroom
meas tran swing_pp pp v(outp) from=2n to=5.2n
let swing_mv = 1e3*swing_pp
meas tran tail_low min v(x1.src) from=2n to=5.2n
echo "lv_mos_vmax_v = $&lv_peak"
echo "hbt_vce_max_v = $&vce_peak"
echo "hbt_vbc_max_v = $&vbc_peak"
echo "drain_max_v = $&drain_peak"
echo "tail_min_v = $&tail_low"
echo "swing_mv = $&swing_mv"
echo "simulated span: one 5.2 ns transient from the operating point"
.endc

.end
