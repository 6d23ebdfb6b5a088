SAPTX 1.2 V rail impedance

* Shared on-chip rail of four lanes
* Each lane reaches the board rail through its own 1 nH pin and carries its own decap
* and device capacitance. The board rail is held ideal, so the figures are the package
* and the die alone. Pin resistance is left out, which overstates the Q.
Vboard board 0 dc {vdd}
* Merge the four 1 nH pins into one, because a loop of inductors has no DC solution.
Lpins board rail 0.25n

Xdecap0 rail 0 decap units=8
Xdecap1 rail 0 decap units=8
Xdecap2 rail 0 decap units=8
Xdecap3 rail 0 decap units=8

* Lane device capacitance on vdd, estimate of 50 pF a lane
* (sel4 flops and selectors, phase buffers, comparators, cmos2cml inputs, kit flip-flops
* of the logic and its well capacitance)
.param cdevice=50p
Cdevice rail 0 {4*cdevice}

* Test current, 1 A for the four lanes
* The rail impedance seen from one lane is v(rail) with 1 A drawn by that lane. The
* test source stands at the shared node, which is the same place.
Itest 0 rail dc 0 ac 1

.control
let run = 0
foreach cdev 50p 25p 100p
  alterparam cdevice = $cdev
  reset
  ac dec 400 10meg 5g

  * measure the peak and its -3 dB band
  let zmag = mag(v(rail))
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
