Final mux AC, final latch source, one predriver load
* cells: final_mux, spiral_fm (build/spice/spirals.sp), predriver, spiral_pd, ffe_segment, output_cascode
* post: python3 -m saptx.ac $SIGNOFF_DIR/final_mux_ac.txt

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* bias line, one diode-connected unit
* The 1 Mohm is the bench source's own output resistance. Without a DC path
* beside the diode-connected unit the operating point fails at some corners.
Ibias vcc bias 100u
Rbias vcc bias 1meg
XMbias bias bias 0 0 sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u

* starting levels for the operating point
* At 125 C with vcc 2.625 V the HBT self-heating model meets NaN during gmin
* stepping from zero and the operating point fails. The levels are those of the
* typical corner.
.nodeset v(bias)=1 v(yp)={vcc-0.12} v(yn)={vcc-0.12} v(pdp)={vcc-1.14} v(pdn)={vcc-1.14}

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

* the final stage's wire estimate to the predriver, the one that the lane carries
Cwp yp 0 8f
Cwn yn 0 8f

* load: one predriver, which drives its FFE bank of 16 enabled segments and the bank's input wire
Xpd yp yn pdp pdn bias vcc 0 predriver
Cpdp pdp 0 20f
Cpdn pdn 0 20f
Xseg1 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg2 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg3 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg4 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg5 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg6 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg7 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg8 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg9 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg10 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg11 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg12 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg13 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg14 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg15 pdp pdn casp casn vdd bias vcc 0 ffe_segment
Xseg16 pdp pdn casp casn vdd bias vcc 0 ffe_segment

* shared cascode into 50 ohm per side
* vcas stands in for the replica's line near vcc - 0.37 V
Xcas casp casn padp padn vcas vcc 0 output_cascode
Vcas vcas 0 {vcc-0.37}
XRtp vcc padp 0 rppd w=24u l=4.6u b=0
XRtn vcc padn 0 rppd w=24u l=4.6u b=0

.control
ac dec 50 10meg 100g
let gain = v(yp)-v(yn)
wrdata final_mux_ac.txt gain
.endc

.end
