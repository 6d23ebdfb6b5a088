* Output cascode

.subckt output_cascode inp inn outp outn vcas vcc vss

* common-base pair
* Nx=16 rather than the 8 of the capacitance budget. At Nx=8 and 16 mA the Vbe rises
* into high injection and the switching pairs' Vbc window at Zout 108 ohm closes at
* slow_hot. The cost is 33 to 49 fF on each collector instead of about 17 fF.
XQp outp vcas inp vss npn13G2 Nx=16
XQn outn vcas inn vss npn13G2 Nx=16

* base line decoupling
* Tie vcas to vcc rather than vss, so that the base tracks vcc bounce like its replica.
XCvcas vcas vcc cap_cmim w=30u l=30u    ; 1.35 pF

.ends output_cascode
