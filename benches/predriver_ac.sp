Predriver AC, final mux source, one FFE bank load
* cells: predriver, spiral_pd (build/spice/spirals.sp), ffe_segment, output_cascode
* post: python3 -m saptx.ac predriver_ac.txt, which it reads in $SIGNOFF_DIR

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* bias line, one diode-connected unit
Ibias vcc bias 100u
XMbias bias bias 0 0 sg13_hv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* starting levels for the operating point
* At 125 C with vcc 2.625 V the HBT self-heating model meets NaN during gmin
* stepping from zero and the operating point fails. The levels are those of the
* typical corner.
.nodeset v(bias)=1 v(outp)={vcc-1.14} v(outn)={vcc-1.14}

* source: final_mux output, taken as its 160 ohm rppd load per side (an
* equivalent source impedance) at the middle of the CML data levels
Vsp srcp 0 dc {vcc-0.125} ac 0.5
Vsn srcn 0 dc {vcc-0.125} ac 0.5 180
XRsp srcp inp 0 rppd w=4u l=2.2u b=0
XRsn srcn inn 0 rppd w=4u l=2.2u b=0

Xdut inp inn outp outn bias vcc 0 predriver

* load: the main bank, 16 segments enabled from vdd
Xseg1 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg2 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg3 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg4 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg5 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg6 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg7 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg8 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg9 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg10 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg11 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg12 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg13 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg14 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg15 outp outn casp casn vdd bias vcc 0 ffe_segment
Xseg16 outp outn casp casn vdd bias vcc 0 ffe_segment

* shared cascode into 50 ohm per side
* vcas stands in for the replica's line near vcc - 0.37 V
Xcas casp casn padp padn vcas vcc 0 output_cascode
Vcas vcas 0 {vcc-0.37}
XRtp vcc padp 0 rppd w=24u l=4.6u b=0
XRtn vcc padn 0 rppd w=24u l=4.6u b=0

.control
ac dec 50 10meg 100g
let gain = v(outp)-v(outn)
wrdata predriver_ac.txt gain
.endc

.end
