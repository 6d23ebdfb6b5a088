* Rail decoupling

* One unit is 100 pF. The 1.2 V rail takes units=4 and the 2.5 V rail units=1.
.subckt decap rail gnd units=1

* Direct part for the fast edges, 10 pF a unit
XCdirect rail gnd cap_cmim w=81.65u l=81.65u m={units}

* Damped part, 90 pF a unit
* The series rppd (7 ohm a unit, 1.74 ohm at units=4) damps the resonance with the
* package pins to a Q of 0.8 to 1.3 over the corners. Less resistance raises the Q, and
* more pushes the peak up toward 312.5 MHz.
XCdamp mid gnd cap_cmim w=81.65u l=81.65u m={9*units}
XRdamp rail mid gnd rppd w=40u l=0.8u b=0 m={units}
.ends decap
