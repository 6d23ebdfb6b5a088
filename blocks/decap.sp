* Rail decoupling

* One unit is 100 pF. The 1.2 V rail takes units=8 and the 2.5 V rail units=1.
.subckt decap rail vss units=1

* Direct part for the ph0 charge, 30 pF a unit
* With 20 pF a unit four lanes' logic charge on one ph0 edge drooped the rail by 51 to
* 69 mV. More than 30 pF raises the rail's Q over 1.5 once the ground pins are counted.
XCdirect rail vss cap_cmim w=81.65u l=81.65u m={3*units}

* Damped part, 70 pF a unit
* The series rppd (22 ohm a unit, 2.8 ohm at units=8) damps the resonance of the shared
* rails with their vdd and vss pins to a Q of 1.36 to 1.41 at 155 to 163 MHz. A lower or
* a higher resistance raises the Q.
XCdamp mid vss cap_cmim w=81.65u l=81.65u m={7*units}
XRdamp rail mid vss rppd w=40u l=3.4u b=0 m={units}
.ends decap
