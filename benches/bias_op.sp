SAPTX bias operating point

* Supplies and enable, timed as in the lane's power-up
.param envalue={vdd}
Vvcc vcc 0 pwl(0 0 100n {vcc})
Vvdd vdd 0 pwl(0 0 100n {vdd})
Vvccload vccload 0 pwl(0 0 100n {vcc})
Ven enpin 0 pulse(0 {envalue} 120n 133p 133p 1 2)
Ren enpin en 100

Xdut en rext bias vcas vcc vdd 0 enh c2cvcas c2cvclamp ffebias pred pred pred pred pred pred bias

* external precision resistor of the absolute unit
Rext rext 0 10k

* FFE replica inputs on a divider of vcc near a predriver's high level
XRpd1 vccload pred 0 rppd w=1u l=16u b=0
XRpd2 pred 0 0 rppd w=1u l=24u b=0

* Lane tails on the bias line
* 556 units with their drains at 0.5 V stand for every tail except the FFE's 16 mA and
* the cmos2cml tails, which sit under their cascodes below.
Vtail tailnode 0 dc 0.5
Xtails tailnode bias 0 0 sg13_hv_nmos w=16u l=1u ng=1 m=556 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* cmos2cml cascodes, sixteen at 0.15 mA
XQc2c vccload c2cvcas c2cemit 0 npn13G2 Nx=1 m=16
Xc2ctail c2cemit bias 0 0 sg13_hv_nmos w=16u l=1u ng=1 m=24 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Output cascode under 50 ohm terminations
XRtp vccload padp 0 rppd w=20u l=3.5u b=0
XRtn vccload padn 0 rppd w=20u l=3.5u b=0
XQcp padp vcas emp 0 npn13G2 Nx=8
XQcn padn vcas emn 0 npn13G2 Nx=8
Xffep emp ffebias 0 0 sg13_hv_nmos w=16u l=1u ng=1 m=80 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xffen emn ffebias 0 0 sg13_hv_nmos w=16u l=1u ng=1 m=80 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Unit sink probe at a 0.5 V tail
Vprobe probe 0 dc 0.5
Xunit probe bias 0 0 sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Vffeprobe ffeprobe 0 dc 0.5
Xffeunit ffeprobe ffebias 0 0 sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Extra vcas load, stepped for the droop check
Iextra vcas 0 pulse(0 0.3m 3u 10n 10n 1 2)

.control
* power up and enable
tran 1n 4u uic

* read the enabled state
let unit_ua = -i(vprobe)*1e6
let vcas_rel = v(vcas) - v(vcc)
let vcc_ma = -i(vvcc)*1e3
let vdd_ma = -i(vvdd)*1e3
let load_ma = -i(vvccload)*1e3
meas tran unit_current_ua_avg avg unit_ua from=2.8u to=2.9u
meas tran vcas_minus_vcc_v_avg avg vcas_rel from=2.8u to=2.9u
meas tran bias_vcc_current_ma_avg avg vcc_ma from=2.8u to=2.9u
meas tran bias_vdd_current_ma_avg avg vdd_ma from=2.8u to=2.9u
meas tran bias_v avg v(bias) from=2.8u to=2.9u
let c2c_rel = v(c2cvcas) - v(vcc)
meas tran cmos2cml_vcas_minus_vcc_v_avg avg c2c_rel from=2.8u to=2.9u
meas tran cmos2cml_vclamp_v_avg avg v(c2cvclamp) from=2.8u to=2.9u
meas tran rext_v_avg avg v(rext) from=2.8u to=2.9u
meas tran ffe_bias_v_avg avg v(ffebias) from=2.8u to=2.9u
let ffe_unit = -i(vffeprobe)*1e6
meas tran ffe_unit_current_ua_avg avg ffe_unit from=2.8u to=2.9u
meas tran cascode_ma avg load_ma from=2.8u to=2.9u
meas tran vcas_loaded avg v(vcas) from=3.8u to=3.9u
meas tran vcas_unloaded avg v(vcas) from=2.8u to=2.9u
let vcas_droop_mv = (vcas_unloaded - vcas_loaded)*1e3

* time for bias to come within 1% after en rises
let settle_error = abs(v(bias) - bias_v)/bias_v - 0.01
meas tran tsettle when settle_error=0 cross=last
let bias_settle_ns = (tsettle - 120n)*1e9

* FFE unit error at 900 ns, where the lane starts its clocks
meas tran ffe_unit_at_900ns find ffe_unit at=900n
let ffe_unit_900ns_error_pct = 100*(ffe_unit_at_900ns - ffe_unit_current_ua_avg)/ffe_unit_current_ua_avg
let ffe_error = abs(ffe_unit - ffe_unit_current_ua_avg)/ffe_unit_current_ua_avg - 0.01
meas tran tffe when ffe_error=0 cross=last
let ffe_settle_ns = (tffe - 120n)*1e9

* HBT stress in the bias block, enabled, with the vcas load step
let qrc_vbc = v(vcas) - v(xdut.ncr)
let qrc_vce = v(xdut.ncr) - v(xdut.nrc)
let qfb_vbc = v(xdut.ncr) - v(xdut.nfc)
let qfb_vce = v(xdut.nfc) - v(xdut.nfe)
let replica_vbc = v(pred) - v(xdut.nrc)
let replica_vce = v(xdut.nrc) - v(xdut.rta)
meas tran qrc_vbc_max_v max qrc_vbc from=900n to=4u
meas tran qrc_vce_max_v max qrc_vce from=900n to=4u
meas tran qfb_vbc_max_v max qfb_vbc from=900n to=4u
meas tran qfb_vce_max_v max qfb_vce from=900n to=4u
meas tran qfb_vce_start_max_v max qfb_vce from=120n to=900n
meas tran replica_vbc_max_v max replica_vbc from=900n to=4u
meas tran replica_vce_max_v max replica_vce from=900n to=4u

* check every terminal pair of every lv device
let lv_stress = 0
let lv_stress = max(lv_stress, vecmax(abs(0 - v(en))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.enb))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.kick))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.na))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.nb))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.ntail))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.ota1))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(en) - v(xdut.enb))))
let lv_stress = max(lv_stress, vecmax(abs(v(en) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(en) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.enb) - v(xdut.kick))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.enb) - v(xdut.ntail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.enb) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.kick) - v(xdut.na))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.kick) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.kick) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.na) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.na) - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.na) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nb) - v(xdut.ota1))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nb) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nb) - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nb) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nd) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nd) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ntail) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ntail) - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ntail) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ota1) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ota1) - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ota1) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.pg) - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.pg) - v(vdd))))
let lv_stress_v = lv_stress

echo "unit_current_ua = $&unit_current_ua_avg"
echo "vcas_minus_vcc_v = $&vcas_minus_vcc_v_avg"
echo "vcas_droop_mv = $&vcas_droop_mv"
echo "cmos2cml_vcas_minus_vcc_v = $&cmos2cml_vcas_minus_vcc_v_avg"
echo "cmos2cml_vclamp_v = $&cmos2cml_vclamp_v_avg"
echo "rext_v = $&rext_v_avg"
echo "ffe_bias_v = $&ffe_bias_v_avg"
echo "ffe_unit_current_ua = $&ffe_unit_current_ua_avg"
echo "bias_settle_ns = $&bias_settle_ns"
echo "ffe_settle_ns = $&ffe_settle_ns"
echo "ffe_unit_900ns_error_pct = $&ffe_unit_900ns_error_pct"
echo "qrc_vbc_max_v = $&qrc_vbc_max_v"
echo "qrc_vce_max_v = $&qrc_vce_max_v"
echo "qfb_vbc_max_v = $&qfb_vbc_max_v"
echo "qfb_vce_max_v = $&qfb_vce_max_v"
echo "qfb_vce_start_max_v = $&qfb_vce_start_max_v"
echo "replica_vbc_max_v = $&replica_vbc_max_v"
echo "replica_vce_max_v = $&replica_vce_max_v"
echo "bias_vcc_current_ma = $&bias_vcc_current_ma_avg"
echo "bias_vdd_current_ma = $&bias_vdd_current_ma_avg"
echo "lv_stress_v = $&lv_stress_v"
echo "bias line $&bias_v V, cascode branch $&cascode_ma mA"

* hold en low with vcc at its highest
alterparam envalue = 0
alterparam vcc = 2.625
reset
tran 1n 2u uic
let unit_ua = -i(vprobe)*1e6
let vcas_rel = v(vcas) - v(vcc)
let vcc_ma = -i(vvcc)*1e3
meas tran unit_current_off_ua_avg avg unit_ua from=1.8u to=1.9u
meas tran bias_off_v_avg avg v(bias) from=1.8u to=1.9u
meas tran cmos2cml_vcas_off_v_avg avg v(c2cvcas) from=1.8u to=1.9u
meas tran vcas_off_minus_vcc_v_avg avg vcas_rel from=1.8u to=1.9u
meas tran bias_vcc_current_off_ma_avg avg vcc_ma from=1.8u to=1.9u
let qrc_vce_off = v(xdut.ncr) - v(xdut.nrc)
let qfb_vce_off = v(xdut.nfc) - v(xdut.nfe)
let replica_vce_off = v(xdut.nrc) - v(xdut.rta)
let hbt_vce_off = (qrc_vce_off + qfb_vce_off + abs(qrc_vce_off - qfb_vce_off))/2
let hbt_vce_off = (hbt_vce_off + replica_vce_off + abs(hbt_vce_off - replica_vce_off))/2
meas tran hbt_vce_off_max_v max hbt_vce_off from=0 to=2u
let lv_stress = 0
let lv_stress = max(lv_stress, vecmax(abs(0 - v(en))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.enb))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.kick))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.na))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.nb))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.ntail))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.ota1))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(0 - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(en) - v(xdut.enb))))
let lv_stress = max(lv_stress, vecmax(abs(v(en) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(en) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.enb) - v(xdut.kick))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.enb) - v(xdut.ntail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.enb) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.kick) - v(xdut.na))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.kick) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.kick) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.na) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.na) - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.na) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nb) - v(xdut.ota1))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nb) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nb) - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nb) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nd) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.nd) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ntail) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ntail) - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ntail) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ota1) - v(xdut.pg))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ota1) - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.ota1) - v(vdd))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.pg) - v(xdut.tail))))
let lv_stress = max(lv_stress, vecmax(abs(v(xdut.pg) - v(vdd))))
let lv_stress_off_v = lv_stress
echo "unit_current_off_ua = $&unit_current_off_ua_avg"
echo "lv_stress_off_v = $&lv_stress_off_v"
echo "bias_off_v = $&bias_off_v_avg"
echo "cmos2cml_vcas_off_v = $&cmos2cml_vcas_off_v_avg"
echo "vcas_off_minus_vcc_v = $&vcas_off_minus_vcc_v_avg"
echo "bias_vcc_current_off_ma = $&bias_vcc_current_off_ma_avg"
echo "hbt_vce_off_max_v = $&hbt_vce_off_max_v"
echo "simulated span: transients of 4 us and 2 us"
.endc
.end
