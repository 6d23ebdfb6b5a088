SAPTX 1.2 V rail impedance

* Shared on-chip rails of four lanes
* Each lane reaches the board through its own 1 nH pin on vdd, on vcc and on vss, and
* carries its own decap and device capacitance. The board is held ideal, so the figures
* are the package and the die alone. Pin resistance is left out, which overstates the Q.
Vboard_vdd board_vdd 0 dc {vdd}
Vboard_vcc board_vcc 0 dc {vcc}
* Merge each rail's four 1 nH pins into one, because a loop of inductors has no DC solution.
Lpins_vdd board_vdd rail 0.25n
Lpins_vcc board_vcc vcc_rail 0.25n
Lpins_vss vss 0 0.25n

Xdecap0 rail vss decap units=8
Xdecap1 rail vss decap units=8
Xdecap2 rail vss decap units=8
Xdecap3 rail vss decap units=8
Xdecap_vcc0 vcc_rail vss decap units=1
Xdecap_vcc1 vcc_rail vss decap units=1
Xdecap_vcc2 vcc_rail vss decap units=1
Xdecap_vcc3 vcc_rail vss decap units=1

* Lane device capacitance on vdd, estimate of 50 pF a lane
* (sel4 flops and selectors, phase buffers, comparators, cmos2cml inputs, kit flip-flops
* of the logic and its well capacitance)
.param cdevice=50p
Cdevice rail vss {4*cdevice}

* Test current, 1 A for the four lanes
* The rail impedance seen from one lane is v(rail) - v(vss) with 1 A drawn by that lane
* from vdd into vss. The test source stands on the shared nodes, which is the same place.
Itest rail vss dc 0 ac 1

.control
let run = 0
foreach cdev 50p 25p 100p
  alterparam cdevice = $cdev
  reset
  ac dec 400 10meg 5g

  * measure the peak and its -3 dB band
  let zmag = mag(v(rail) - v(vss))
  meas ac zpeak max zmag
  meas ac fpeak max_at zmag
  let threshold = zpeak/sqrt(2)
  meas ac flow when zmag=threshold rise=1
  meas ac fhigh when zmag=threshold fall=last
  meas ac z312 find zmag at=312.5meg
  meas ac z625 find zmag at=625meg
  meas ac z938 find zmag at=937.5meg
  let q = fpeak/(fhigh-flow)
  let fpeak_mhz = fpeak/1e6

  * report the estimate itself, then the sensitivity to it
  if run = 0
    echo "rail_zpeak_ohm = $&zpeak"
    echo "rail_fpeak_mhz = $&fpeak_mhz"
    echo "rail_q = $&q"
    echo "rail_z312_ohm = $&z312"
    echo "rail_z625_ohm = $&z625"
    echo "rail_z938_ohm = $&z938"
  else
    echo "device capacitance $cdev a lane: zpeak $&zpeak ohm at $&fpeak_mhz MHz, Q $&q, z312 $&z312 ohm"
  end
  let run = run + 1
end
.endc
.end
