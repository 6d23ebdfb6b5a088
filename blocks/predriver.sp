* Predriver

* The dominant pole sits on the peaked collector. The shift ahead of the followers
* is bypassed and the followers run at 1.4 mA, so their poles stay well above it.
.subckt predriver inp inn outp outn bias vcc vss

* peaking loads, spiral on the vcc side
XLp vcc midp spiral_pd
XLn vcc midn spiral_pd
XRp midp colp vss rppd w=2u l=1.7u b=0    ; 255 ohm, 0.2 V of swing and of the pair's Vbc at 0.8 mA
XRn midn coln vss rppd w=2u l=1.7u b=0

* collector damper
* A series RC across the collectors conducts only above the band and soaks
* up the rest of the followers' negative conductance there.
XRd colp damp vss rppd w=1u l=13.6u b=0    ; 3.6 kohm, corner near 15 GHz with the cap
XCd damp coln cap_cmim w=1.41u l=1.41u    ; 3 fF, adds 6 fF to each collector node

* switching pair
* The emitter resistors halve the tail's dip at each input crossing. Its
* recovery otherwise pulls a current spike through the side turning on, and
* the collector overshoots by 6% with no spiral at all.
XQp coln inp emp vss npn13G2 Nx=1    ; 0.8 mA near peak fT for one emitter
XQn colp inn emn vss npn13G2 Nx=1
XRep emp tail vss rppd w=2u l=0.5u b=0    ; 100 ohm, the pair still switches fully on 0.2 V
XRen emn tail vss rppd w=2u l=0.5u b=0

* tail, 8 bias units
* The resistor keeps the sink's drain capacitance off the tail for the same reason.
XRt tail sink vss rppd w=2u l=7.4u b=0    ; 1 kohm, sink drain at least 0.54 V at slow_cold
XMt sink bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=8 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* 0.15 V shift ahead of the followers, bypassed
* Keep the MIM capacitor large against the follower base's own capacitance,
* because their ratio sets a slow step that settles with the 1.4 ns of the shift.
XRsp colp basep vss rppd w=1u l=5.5u b=0    ; 1.5 kohm at 0.1 mA
XRsn coln basen vss rppd w=1u l=5.5u b=0
XCsp colp basep cap_cmim w=25u l=25u    ; 0.94 pF
XCsn coln basen cap_cmim w=25u l=25u
XMsp basep bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=1 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMsn basen bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=1 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* emitter followers, one FFE bank each
* The bank's capacitance makes each follower's input a negative resistance
* that reaches the collector through the bypass and peaks it. The base
* resistors cancel most of it, and the collector damper takes the rest.
XRbp basep bp vss rppd w=2u l=0.5u b=0    ; 100 ohm, against the negative resistance near 30 GHz at fast_cold
XRbn basen bn vss rppd w=2u l=0.5u b=0
XQfp vcc bp outp vss npn13G2 Nx=3    ; low output impedance into the bank's 16 bases
XQfn vcc bn outn vss npn13G2 Nx=3
XMfp sinkp bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=14 as=2.72p ad=2.72p ps=17.4u pd=17.4u    ; 1.4 mA, rest of the 4 mA
XMfn sinkn bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=14 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* follower sink isolation
* The 14 units' drain capacitance on the output doubles the follower's
* capacitive load, which shows at the collector as a negative conductance
* and rings the follower output. 200 ohm takes it off.
XRfp outp sinkp vss rppd w=2u l=1.27u b=0    ; 200 ohm, sink drain near 0.9 V at slow_cold
XRfn outn sinkn vss rppd w=2u l=1.27u b=0

.ends predriver
