Comparator stress under kit flip-flop strobes

* supplies from zero
Vvdd vdd 0 PWL(0 0 20n {vdd})
Vvcc vcc 0 PWL(0 0 20n {vcc})

* bias unit, 100 uA
Ibias vcc bias 100u
XMbias bias bias 0 0 sg13_hv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* strobe flip-flops
* Both are held in reset until the dcd filter has settled from the ramp, then
* toggle on each clock edge, six strobes each.
Vreset reset_b 0 PWL(0 0 100n 0 100.1n {vdd})
Vclock clock 0 PULSE(0 {vdd} 101n 50p 50p 4.95n 10n)
Xflopz strobez clock togglez reset_b vdd 0 sg13g2_dfrbpq_1
Xinvz togglez strobez vdd 0 sg13g2_inv_1
Xflopd strobed clock toggled reset_b vdd 0 sg13g2_dfrbpq_1
Xinvd toggled strobed vdd 0 sg13g2_inv_1

* wire load estimate of 50 um on each strobe
Cwz strobez 0 10f
Cwd strobed 0 10f

* difference that flips 2 ns after each strobe rises
* It alternates from the end of the supply ramp, so that the dcd filter swings about
* its settled level by the first strobe.
Vflip flip 0 PULSE(1 -1 23n 1n 1n 19n 40n)

* zcal at mid code with its reference held 5 mV off balance
* sense - ref is a 2.5th of the offset, about 10 mV at the latch inputs.
Vcode3 code3 0 PWL(0 0 20n {vdd})
Rcode2 code2 0 100
Rcode1 code1 0 100
Rcode0 code0 0 100
Rextend1 extend1 0 100
Rextend0 extend0 0 100
Bref rref 0 V = v(vcc) - v(xzcal.rep) + 5m*v(flip)
Xzcal rref code3 code2 code1 code0 extend1 extend0 strobez outz validz bias vcc vdd 0 zcal

* dcd_detector on the clock's common level, 20 mV apart
* Through the filter this leaves 3 to 16 mV at the latch inputs, of either sign.
Bckp ckp_src 0 V = v(vcc) - 0.93 + 10m*v(flip)
Bckn ckn_src 0 V = v(vcc) - 0.93 - 10m*v(flip)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50
Rchop chop 0 100
Xdcd ckp ckn chop strobed outd validd bias vcc vdd 0 dcd_detector

* logic loads
Coutz outz 0 10f
Cvalidz validz 0 10f
Coutd outd 0 10f
Cvalidd validd 0 10f

* nets of every sg13_lv device in both blocks
.save v(vdd) v(strobez) v(strobed) v(outz) v(validz) v(outd) v(validd) v(chop)
.save v(code0) v(code1) v(code2) v(code3) v(extend0) v(extend1)
.save v(xzcal.pa) v(xzcal.pb) v(xzcal.xs0.inb) v(xzcal.xs1.inb) v(xzcal.xs2.inb) v(xzcal.xs3.inb)
.save v(xzcal.xse0.inb) v(xzcal.xse1.inb)
.save v(xzcal.xlatch.strobeb) v(xzcal.xlatch.drive) v(xzcal.xlatch.clock) v(xzcal.xlatch.tail)
.save v(xzcal.xlatch.x1) v(xzcal.xlatch.x2) v(xzcal.xlatch.o1) v(xzcal.xlatch.o2) v(xzcal.xlatch.o1b)
.save v(xzcal.xlatch.o2b) v(xzcal.xlatch.q) v(xzcal.xlatch.qb) v(xzcal.xlatch.qn) v(xzcal.xlatch.mid)
.save v(xzcal.xlatch.waiting)
.save v(xdcd.fp) v(xdcd.fn) v(xdcd.pa) v(xdcd.pb) v(xdcd.ptail) v(xdcd.xshift.inb)
.save v(xdcd.xlatch.strobeb) v(xdcd.xlatch.drive) v(xdcd.xlatch.clock) v(xdcd.xlatch.tail)
.save v(xdcd.xlatch.x1) v(xdcd.xlatch.x2) v(xdcd.xlatch.o1) v(xdcd.xlatch.o2) v(xdcd.xlatch.o1b)
.save v(xdcd.xlatch.o2b) v(xdcd.xlatch.q) v(xdcd.xlatch.qb) v(xdcd.xlatch.qn) v(xdcd.xlatch.mid)
.save v(xdcd.xlatch.waiting)

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
tran 1p 219n 0 10p
set filetype=binary
write comparator_stress.raw
echo "simulated span: one 219 ns transient from the supply ramp"
.endc

.end
