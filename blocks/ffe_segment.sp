* FFE segment

.subckt ffe_segment inp inn outp outn en bias vcc vss

* switching pair
XQp outn inp tail vss npn13G2 Nx=1    ; 1 mA near peak fT for one emitter
XQn outp inn tail vss npn13G2 Nx=1

* tail sink, ten bias units
* Keep the unit's own length. At l=2u the sink holds its current down to a lower
* drain voltage, but its drain capacitance recharges through the pair after every
* edge and gives 12% overshoot at the pads.
XMt tail gate vss vss sg13_hv_nmos w=16u l=1u ng=2 m=10 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* enable, inverted twice on vcc
XMen off en vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpu off vss vcc vcc sg13_hv_pmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; about 1 uA when enabled
XMip on off vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMin on off vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate switch and pull-down
XMpass bias on gate vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff gate off vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ffe_segment
