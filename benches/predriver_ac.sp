Predriver AC and step, final mux source, one FFE bank load
* cells: predriver, spiral_pd and spiral_fm (build/spice/spirals.sp), bias, ffe_segment, output_cascode
* post: python3 -m saptx.ac predriver_ac.txt, which also reads the tables beside it

.param swing=0.2
.param edge=41.67p

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* bias block as in the lane
* The pre and post replicas see the predriver's levels through a low-pass, so
* they set the FFE line as in the lane without loading the outputs in AC.
Xbias vdd rext bias vcas vcc vdd 0 enh c2cvcas c2cvclamp ffe_bias repp repn outp outn
+ repp repn bias
Rext rext 0 10k
Cext rext 0 2p
Rrepp outp repp 10k
Rrepn outn repn 10k
Crepp repp 0 1p
Crepn repn 0 1p

* source: final mux output
* Its load (spiral_fm and 135 ohm of rppd) is the source impedance. The levels
* are the mux's, vcc when high and one swing lower, and the step's ramps give
* about 25 ps from 20 to 80%.
Vsp srcp 0 dc {vcc-swing/2} ac 0.5
+ pwl(0 {vcc-swing} 100p {vcc-swing} {100p+edge} {vcc} 550p {vcc} {550p+edge} {vcc-swing})
Vsn srcn 0 dc {vcc-swing/2} ac 0.5 180
+ pwl(0 {vcc} 100p {vcc} {100p+edge} {vcc-swing} 550p {vcc-swing} {550p+edge} {vcc})
XLsp srcp midp spiral_fm
XLsn srcn midn spiral_fm
XRsp midp inp 0 rppd w=4u l=1.85u b=0
XRsn midn inn 0 rppd w=4u l=1.85u b=0

* wire load estimate of the final stage, 50 um to the predriver
Cwip inp 0 8f
Cwin inn 0 8f

Xdut inp inn outp outn bias vcc 0 predriver

* bank input wire load estimate, as in the output stage
Cwop outp 0 20f
Cwon outn 0 20f

* load: one bank of 16 segments, all enabled or all off
Ven enable 0 {vdd}
Xseg1 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg2 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg3 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg4 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg5 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg6 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg7 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg8 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg9 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg10 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg11 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg12 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg13 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg14 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg15 outp outn casp casn enable ffe_bias vcc 0 ffe_segment
Xseg16 outp outn casp casn enable ffe_bias vcc 0 ffe_segment

* other banks' current on the collector bus
* The 16 mA of the other banks keeps the bus where the lane holds it when this
* bank is off. The gate resistors pick it, only for the light load.
XMbusp casp busgate 0 0 sg13_hv_nmos w=16u l=1u ng=2 m=80 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMbusn casn busgate 0 0 sg13_hv_nmos w=16u l=1u ng=2 m=80 as=2.72p ad=2.72p ps=17.4u pd=17.4u
Rbuson ffe_bias busgate 1g
Rbusoff busgate 0 1

* shared cascode into 50 ohm per side
Xcas casp casn padp padn vcas vcc 0 output_cascode
XRtp vcc padp 0 rppd w=24u l=4.6u b=0
XRtn vcc padn 0 rppd w=24u l=4.6u b=0

* The trapezoidal rule stopped the step at some corners with 'Timestep too
* small' in an npn13G2, with self-heating on.
.options method=gear

.control
* operating point of the HBTs, heavy load
op
let vbc_pair = ((v(inp) - v(xdut.coln)) + (v(inn) - v(xdut.colp)) + abs((v(inp) - v(xdut.coln)) - (v(inn) - v(xdut.colp)))) / 2
let vce_pair = ((v(xdut.coln) - v(xdut.emp)) + (v(xdut.colp) - v(xdut.emn)) + abs((v(xdut.coln) - v(xdut.emp)) - (v(xdut.colp) - v(xdut.emn)))) / 2
let vbc_follower = ((v(xdut.basep) - v(vcc)) + (v(xdut.basen) - v(vcc)) + abs((v(xdut.basep) - v(vcc)) - (v(xdut.basen) - v(vcc)))) / 2
let vce_follower = ((v(vcc) - v(outp)) + (v(vcc) - v(outn)) + abs((v(vcc) - v(outp)) - (v(vcc) - v(outn)))) / 2
let vbc_bank = ((v(outp) - v(casn)) + (v(outn) - v(casp)) + abs((v(outp) - v(casn)) - (v(outn) - v(casp)))) / 2
echo "op_pair_vbc_v = $&vbc_pair"
echo "op_pair_vce_v = $&vce_pair"
echo "op_follower_vbc_v = $&vbc_follower"
echo "op_follower_vce_v = $&vce_follower"
echo "op_bank_vbc_v = $&vbc_bank"

* heavy load, spiral in
ac dec 50 10meg 200g
let gain = v(outp) - v(outn)
let collector = v(xdut.colp) - v(xdut.coln)
wrdata predriver_ac.txt gain
wrdata predriver_ac_collector.txt collector

* heavy load, spiral shorted
* Keep the values in variables, because vectors stay behind in the plot of the first sweep.
let main_l = @l.xdut.xlp.lmain[inductance]
let skin_l = @l.xdut.xlp.lskin[inductance]
set main_l = $&main_l
set skin_l = $&skin_l
alter l.xdut.xlp.lmain = 1e-15
alter l.xdut.xln.lmain = 1e-15
alter l.xdut.xlp.lskin = 1e-15
alter l.xdut.xln.lskin = 1e-15
ac dec 50 10meg 200g
let gain_shorted = v(outp) - v(outn)
wrdata predriver_ac_shorted.txt gain_shorted
alter l.xdut.xlp.lmain = $main_l
alter l.xdut.xln.lmain = $main_l
alter l.xdut.xlp.lskin = $skin_l
alter l.xdut.xln.lskin = $skin_l

* heavy load, step
tran 2p 1000p
let output = v(outp) - v(outn)
let collector = v(xdut.colp) - v(xdut.coln)
wrdata predriver_ac_step.txt output collector
let pair_vbc = ((v(inp) - v(xdut.coln)) + (v(inn) - v(xdut.colp)) + abs((v(inp) - v(xdut.coln)) - (v(inn) - v(xdut.colp)))) / 2
let bank_vbc = ((v(outp) - v(casn)) + (v(outn) - v(casp)) + abs((v(outp) - v(casn)) - (v(outn) - v(casp)))) / 2
let run_vbc = ((pair_vbc) + (bank_vbc) + abs((pair_vbc) - (bank_vbc))) / 2
let pair_vce = ((v(xdut.coln) - v(xdut.emp)) + (v(xdut.colp) - v(xdut.emn)) + abs((v(xdut.coln) - v(xdut.emp)) - (v(xdut.colp) - v(xdut.emn)))) / 2
let follower_vce = ((v(vcc) - v(outp)) + (v(vcc) - v(outn)) + abs((v(vcc) - v(outp)) - (v(vcc) - v(outn)))) / 2
let run_vce = ((pair_vce) + (follower_vce) + abs((pair_vce) - (follower_vce))) / 2
let run_vbc_max = vecmax(run_vbc)
let run_vce_max = vecmax(run_vce)
echo "step_hbt_vbc_max_v = $&run_vbc_max"
echo "step_hbt_vce_max_v = $&run_vce_max"

* light load, the same step
alter ven dc = 0
alter rbuson = 1
alter rbusoff = 1g
tran 2p 1000p
let output = v(outp) - v(outn)
let collector = v(xdut.colp) - v(xdut.coln)
wrdata predriver_ac_step_light.txt output collector
.endc

.end
