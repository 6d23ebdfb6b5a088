* Rail decoupling

* One unit is 100 pF. The 1.2 V rail takes units=8 and the 2.5 V rail units=1.
.subckt decap rail vss units=1

* Direct part for the fastest edges, 20 pF a unit
XCdirect rail vss cap_cmim w=81.65u l=81.65u m={2*units}

* Damped part, 80 pF a unit
* The series rppd (14 ohm a unit, 1.8 ohm at units=8) damps the resonance of the
* shared rail with the package pins to a Q near 1, at 225 to 240 MHz. A lower
* resistance raises the Q; a higher one moves the peak up toward 312.5 MHz.
XCdamp mid vss cap_cmim w=81.65u l=81.65u m={8*units}
XRdamp rail mid vss rppd w=40u l=1.9u b=0 m={units}
.ends decap
