Final mux AC, final latch source, one predriver load
* cells: final_mux, spiral_fm (build/spice/spirals.sp), predriver, spiral_pd
* post: python3 -m saptx.ac $SIGNOFF_DIR/final_mux_ac.txt

* supplies
Vcc vcc 0 {vcc}

* bias line, one diode-connected unit
* The 1 Mohm is the bench source's own output resistance. Without a DC path
* beside the diode-connected unit the operating point fails at some corners.
Ibias vcc bias 100u
Rbias vcc bias 1meg
XMbias bias bias 0 0 sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u

* input a: final latch output, its 155 ohm rppd load per side at mid swing
Vap srcap 0 dc {vcc-0.125} ac 0.5
Van srcan 0 dc {vcc-0.125} ac 0.5 180
XRap srcap ap 0 rppd w=2u l=0.93u b=0
XRan srcan an 0 rppd w=2u l=0.93u b=0

* input b: the other latch, held
Vbp srcbp 0 {vcc}
Vbn srcbn 0 {vcc-0.25}
XRbp srcbp bp 0 rppd w=2u l=0.93u b=0
XRbn srcbn bn 0 rppd w=2u l=0.93u b=0

* select held on a, clock levels through the clock buffer's source resistance
Vckp srcckp 0 {vcc-0.83}
Vckn srcckn 0 {vcc-1.08}
Rckp srcckp ckp 50
Rckn srcckn ckn 50

Xdut ap an bp bn ckp ckn yp yn bias vcc 0 final_mux

* wire load estimate, 50 um to the predriver
Cwp yp 0 8f
Cwn yn 0 8f

* load: one predriver with its output wiring
Xpd yp yn pdp pdn bias vcc 0 predriver
Cpdp pdp 0 20f
Cpdn pdn 0 20f

.control
ac dec 50 10meg 100g
let gain = v(yp)-v(yn)
wrdata final_mux_ac.txt gain
.endc

.end
