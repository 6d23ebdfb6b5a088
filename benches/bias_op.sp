SAPTX bias operating point

* Supplies and enable, timed as in the lane's power-up
.param envalue={vdd}
Vvcc vcc 0 pwl(0 0 100n {vcc})
Vvdd vdd 0 pwl(0 0 100n {vdd})
Vvccload vccload 0 pwl(0 0 100n {vcc})
Ven enpin 0 pulse(0 {envalue} 120n 133p 133p 1 2)
Ren enpin en 100

Xdut en rext bias vcas vcc vdd 0 enh c2cvcas c2cvclamp ffebias repp repn repp repn repp repn bias

* external precision resistor of the absolute unit
Rext rext 0 10k

* Final mux held with its p output high
* Its load and 15 bias units give the mux's own levels and source impedance, and
* stand for its switching pair and tail.
XLmp vccload muxmidp spiral_fm
XLmn vccload muxmidn spiral_fm
XRmp muxmidp muxp 0 rppd w=4u l=1.85u b=0
XRmn muxmidn muxn 0 rppd w=4u l=1.85u b=0
Xmuxsink muxn bias 0 0 sg13_hv_nmos w=16u l=1u ng=2 m=15 as=5.44p ad=2.72p ps=33.4u pd=16.7u
Cmuxp muxp 0 8f
Cmuxn muxn 0 8f

* Predriver on all six replica inputs
Xpre muxp muxn repp repn bias vccload 0 predriver

* Lane tails on the bias line
* 503 units with their drains at 0.5 V stand for every tail except the FFE's 16 mA, the
* cmos2cml tails under their cascodes below, and the 53 units of the predriver and mux above.
Vtail tailnode 0 dc 0.5
Xtails tailnode bias 0 0 sg13_hv_nmos w=16u l=1u ng=1 m=503 as=5.44p ad=5.44p ps=32.68u pd=32.68u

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
* keep the replica currents for the unit check
save all @q.xdut.xqrpa.qnpn13g2[ie] @q.xdut.xqrna.qnpn13g2[ie] @q.xdut.xqrpb.qnpn13g2[ie] @q.xdut.xqrnb.qnpn13g2[ie] @q.xdut.xqrpc.qnpn13g2[ie] @q.xdut.xqrnc.qnpn13g2[ie]

* power up and enable
echo "bias_op: power-up with en at 120 ns"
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
meas tran vref_v_avg avg v(xdut.vref) from=2.8u to=2.9u
meas tran ffe_bias_v_avg avg v(ffebias) from=2.8u to=2.9u
meas tran replica_high_v_avg avg v(repp) from=2.8u to=2.9u
meas tran replica_low_v_avg avg v(repn) from=2.8u to=2.9u
let ffe_unit = -i(vffeprobe)*1e6
meas tran ffe_unit_current_ua_avg avg ffe_unit from=2.8u to=2.9u
meas tran cascode_ma avg load_ma from=2.8u to=2.9u
meas tran vcas_loaded avg v(vcas) from=3.8u to=3.9u
meas tran vcas_unloaded avg v(vcas) from=2.8u to=2.9u
let vcas_droop_mv = (vcas_unloaded - vcas_loaded)*1e3

* compare a replica unit with the absolute unit
let abs_ua = v(rext)/10k*1e6
let replica_ua = (@q.xdut.xqrpa.qnpn13g2[ie] + @q.xdut.xqrna.qnpn13g2[ie] + @q.xdut.xqrpb.qnpn13g2[ie] + @q.xdut.xqrnb.qnpn13g2[ie] + @q.xdut.xqrpc.qnpn13g2[ie] + @q.xdut.xqrnc.qnpn13g2[ie])*1e6/3
meas tran abs_unit_ua avg abs_ua from=2.8u to=2.9u
meas tran replica_unit_ua avg replica_ua from=2.8u to=2.9u
let replica_unit_error_pct = 100*(abs(replica_unit_ua) - abs_unit_ua)/abs_unit_ua

* time for bias, vcas and ffe_bias to come within 1% after en rises
let settle_error = abs(v(bias) - bias_v)/bias_v - 0.01
meas tran tsettle when settle_error=0 cross=last
let bias_settle_ns = (tsettle - 120n)*1e9
let vcas_error = abs(v(vcas) - vcas_unloaded)/0.4 - 0.01
meas tran tvcas when vcas_error=0 cross=last from=0 to=2.9u
let vcas_settle_ns = (tvcas - 120n)*1e9

* FFE unit error at 900 ns, where the lane starts its clocks
meas tran ffe_unit_at_900ns find ffe_unit at=900n
let ffe_unit_900ns_error_pct = 100*(ffe_unit_at_900ns - ffe_unit_current_ua_avg)/ffe_unit_current_ua_avg
let ffe_error = abs(ffe_unit - ffe_unit_current_ua_avg)/ffe_unit_current_ua_avg - 0.01
meas tran tffe when ffe_error=0 cross=last
let ffe_settle_ns = (tffe - 120n)*1e9

* time the unit-ready release
meas tran tready when v(xdut.hold)=0.6 fall=1
let unit_ready_ns = (tready - 120n)*1e9

* junction voltages of every HBT of the block and of the bench's cascodes
let q1_vbc = v(xdut.na) - v(xdut.na)
let q1_vce = v(xdut.na)
let q2_vbc = v(xdut.nc) - v(xdut.nc)
let q2_vce = v(xdut.nc)
let qsk_vbc = v(xdut.nc) - v(xdut.nsk)
let qsk_vce = v(xdut.nsk)
let qra_vbc = max(v(repp), v(repn)) - v(xdut.nrc)
let qra_vce = v(xdut.nrc) - v(xdut.rta)
let qrb_vbc = max(v(repp), v(repn)) - v(xdut.nrc)
let qrb_vce = v(xdut.nrc) - v(xdut.rtb)
let qrcc_vbc = max(v(repp), v(repn)) - v(xdut.nrc)
let qrcc_vce = v(xdut.nrc) - v(xdut.rtc)
let qrc_vbc = v(vcas) - v(xdut.nfold)
let qrc_vce = v(xdut.nfold) - v(xdut.nrc)
let qfb_vbc = v(xdut.nfb) - v(xdut.nfc)
let qfb_vce = v(xdut.nfc) - v(ffebias)
let qc2c_vbc = v(c2cvcas) - v(vccload)
let qc2c_vce = v(vccload) - v(c2cemit)
let qcp_vbc = v(vcas) - v(padp)
let qcp_vce = v(padp) - v(emp)
let qcn_vbc = v(vcas) - v(padn)
let qcn_vce = v(padn) - v(emn)
let block_vbc = max(max(max(q1_vbc, q2_vbc), max(qsk_vbc, qra_vbc)), max(max(qrb_vbc, qrcc_vbc), max(qrc_vbc, qfb_vbc)))
let block_vce = max(max(max(q1_vce, q2_vce), max(qsk_vce, qra_vce)), max(max(qrb_vce, qrcc_vce), max(qrc_vce, qfb_vce)))
let cascode_vbc = max(qc2c_vbc, max(qcp_vbc, qcn_vbc))
let cascode_vce = max(qc2c_vce, max(qcp_vce, qcn_vce))

* standby before en, start-up from en to the clocks, enabled with the vcas load step
meas tran standby_ramp_vbc_max_v max block_vbc from=0 to=119n
meas tran cascode_standby_ramp_vbc_max_v max cascode_vbc from=0 to=119n
meas tran startup_vce_max_v max block_vce from=120n to=900n
meas tran startup_vbc_max_v max block_vbc from=120n to=900n
meas tran cascode_startup_vce_max_v max cascode_vce from=120n to=900n
meas tran cascode_startup_vbc_max_v max cascode_vbc from=120n to=900n
meas tran enabled_vce_max_v max block_vce from=900n to=4u
meas tran enabled_vbc_max_v max block_vbc from=900n to=4u
meas tran qrc_startup_vbc_max_v max qrc_vbc from=120n to=900n
meas tran qrc_startup_vce_max_v max qrc_vce from=120n to=900n
meas tran qfb_startup_vbc_max_v max qfb_vbc from=120n to=900n
meas tran qfb_startup_vce_max_v max qfb_vce from=120n to=900n
meas tran replica_startup_vbc_max_v max qra_vbc from=120n to=900n
meas tran qsk_startup_vbc_max_v max qsk_vbc from=120n to=900n
meas tran qrc_vbc_max_v max qrc_vbc from=900n to=4u
meas tran qrc_vce_max_v max qrc_vce from=900n to=4u
meas tran qfb_vbc_max_v max qfb_vbc from=900n to=4u
meas tran qfb_vce_max_v max qfb_vce from=900n to=4u
meas tran replica_vbc_max_v max qra_vbc from=900n to=4u
meas tran replica_vce_max_v max qra_vce from=900n to=4u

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
echo "abs_unit_ua = $&abs_unit_ua"
echo "replica_unit_ua = $&replica_unit_ua"
echo "replica_unit_error_pct = $&replica_unit_error_pct"
echo "vcas_minus_vcc_v = $&vcas_minus_vcc_v_avg"
echo "vcas_droop_mv = $&vcas_droop_mv"
echo "cmos2cml_vcas_minus_vcc_v = $&cmos2cml_vcas_minus_vcc_v_avg"
echo "cmos2cml_vclamp_v = $&cmos2cml_vclamp_v_avg"
echo "rext_v = $&rext_v_avg"
echo "vref_v = $&vref_v_avg"
echo "ffe_bias_v = $&ffe_bias_v_avg"
echo "replica_high_v = $&replica_high_v_avg"
echo "replica_low_v = $&replica_low_v_avg"
echo "ffe_unit_current_ua = $&ffe_unit_current_ua_avg"
echo "unit_ready_ns = $&unit_ready_ns"
echo "bias_settle_ns = $&bias_settle_ns"
echo "vcas_settle_ns = $&vcas_settle_ns"
echo "ffe_settle_ns = $&ffe_settle_ns"
echo "ffe_unit_900ns_error_pct = $&ffe_unit_900ns_error_pct"
echo "startup_vce_max_v = $&startup_vce_max_v"
echo "startup_vbc_max_v = $&startup_vbc_max_v"
echo "enabled_vce_max_v = $&enabled_vce_max_v"
echo "enabled_vbc_max_v = $&enabled_vbc_max_v"
echo "qrc_startup_vbc_max_v = $&qrc_startup_vbc_max_v"
echo "qrc_startup_vce_max_v = $&qrc_startup_vce_max_v"
echo "qfb_startup_vbc_max_v = $&qfb_startup_vbc_max_v"
echo "qfb_startup_vce_max_v = $&qfb_startup_vce_max_v"
echo "replica_startup_vbc_max_v = $&replica_startup_vbc_max_v"
echo "qsk_startup_vbc_max_v = $&qsk_startup_vbc_max_v"
echo "qrc_vbc_max_v = $&qrc_vbc_max_v"
echo "qrc_vce_max_v = $&qrc_vce_max_v"
echo "qfb_vbc_max_v = $&qfb_vbc_max_v"
echo "qfb_vce_max_v = $&qfb_vce_max_v"
echo "replica_vbc_max_v = $&replica_vbc_max_v"
echo "replica_vce_max_v = $&replica_vce_max_v"
echo "cascode_startup_vce_max_v = $&cascode_startup_vce_max_v"
echo "cascode_startup_vbc_max_v = $&cascode_startup_vbc_max_v"
echo "bias_vcc_current_ma = $&bias_vcc_current_ma_avg"
echo "bias_vdd_current_ma = $&bias_vdd_current_ma_avg"
echo "lv_stress_v = $&lv_stress_v"
echo "bias line $&bias_v V, cascode branch $&cascode_ma mA"

* hold en low with vcc at its highest
echo "bias_op: standby with en held low"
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
let bias_vcc_current_off_ua = bias_vcc_current_off_ma_avg*1e3

* junctions in standby
let qsk_vbc = v(xdut.nc) - v(xdut.nsk)
let qra_vbc = max(v(repp), v(repn)) - v(xdut.nrc)
let qrc_vbc = v(vcas) - v(xdut.nfold)
let qfb_vbc = v(xdut.nfb) - v(xdut.nfc)
let block_vbc = max(max(qsk_vbc, qra_vbc), max(qrc_vbc, qfb_vbc))
let qsk_vce = v(xdut.nsk)
let qra_vce = v(xdut.nrc) - v(xdut.rta)
let qrc_vce = v(xdut.nfold) - v(xdut.nrc)
let qfb_vce = v(xdut.nfc) - v(ffebias)
let block_vce = max(max(qsk_vce, qra_vce), max(qrc_vce, qfb_vce))
let cascode_vbc = max(v(c2cvcas) - v(vccload), max(v(vcas) - v(padp), v(vcas) - v(padn)))
meas tran standby_held_vbc_max_v max block_vbc from=0 to=2u
meas tran hbt_vce_off_max_v max block_vce from=0 to=2u
meas tran cascode_standby_held_vbc_max_v max cascode_vbc from=0 to=2u
meas tran qrc_standby_vbc_max_v max qrc_vbc from=0 to=2u
meas tran qfb_standby_vbc_max_v max qfb_vbc from=0 to=2u
let standby_vbc_max_v = max(standby_held_vbc_max_v, tran1.standby_ramp_vbc_max_v)
let cascode_standby_vbc_max_v = max(cascode_standby_held_vbc_max_v, tran1.cascode_standby_ramp_vbc_max_v)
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
echo "bias_vcc_current_off_ua = $&bias_vcc_current_off_ua"
echo "hbt_vce_off_max_v = $&hbt_vce_off_max_v"
echo "standby_vbc_max_v = $&standby_vbc_max_v"
echo "qrc_standby_vbc_max_v = $&qrc_standby_vbc_max_v"
echo "qfb_standby_vbc_max_v = $&qfb_standby_vbc_max_v"
echo "cascode_standby_vbc_max_v = $&cascode_standby_vbc_max_v"
echo "simulated span: transients of 4 us and 2 us"
.endc
.end
