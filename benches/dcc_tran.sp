SAPTX duty-cycle corrector transient

* Supplies
Vvcc vcc 0 dc {vcc}
Vvdd vdd 0 dc {vdd}
Vvccload vccload 0 dc {vcc}
Vvccdcc vccdcc 0 dc {vcc}
Ven en 0 dc {vdd}

* Corrector rails with the lane's bounce
* The lane's vdd-to-vss bounce is about 50 mV peak to peak at the 312.5 MHz phase rate
* and its harmonics. It is split between the corrector's vdd and vss, and held at zero
* for the duty sweep.
.param bounce=0
Vbdd1 vdddcc bdd dc 0 sin(0 {0.15*bounce} 312.5meg)
Vbdd4 bdd vdd dc 0 sin(0 {0.1*bounce} 1.25g)
Vbss1 vssdcc bss dc 0 sin(0 {-0.15*bounce} 312.5meg)
Vbss4 bss 0 dc 0 sin(0 {-0.1*bounce} 1.25g)

Xbias en rext bias vcas vcc vdd 0 enh c2cvcas c2cvclamp ffebias pred pred pred pred pred pred bias

* external precision resistor of the absolute unit
Rext rext 0 10k

* FFE replica inputs on a divider of vcc near a predriver's high level
XRpd1 vcc pred 0 rppd w=1u l=16u b=0
XRpd2 pred 0 0 rppd w=1u l=24u b=0

* 5 GHz clock at CML data levels through 50 ohm, 25 ps 20-80% edges
.param dutyin=0.5
.param period=200p
.param edge={25p/0.6}
Vckp ckp 0 pulse({vcc-0.25} {vcc} 0 {edge} {edge} {dutyin*period-edge} {period})
Vckn ckn 0 pulse({vcc} {vcc-0.25} 0 {edge} {edge} {dutyin*period-edge} {period})
Rckp ckp inp 50
Rckn ckn inn 50

* Code tied to the corrector's rails, as in the lane
.param bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
Ec5 c5 vssdcc vdddcc vssdcc {bit5}
Ec4 c4 vssdcc vdddcc vssdcc {bit4}
Ec3 c3 vssdcc vdddcc vssdcc {bit3}
Ec2 c2 vssdcc vdddcc vssdcc {bit2}
Ec1 c1 vssdcc vdddcc vssdcc {bit1}
Ec0 c0 vssdcc vdddcc vssdcc {bit0}

Xdut inp inn dccp dccn c5 c4 c3 c2 c1 c0 bias vccdcc vdddcc vssdcc dcc

* Next stage, the 5 GHz clock buffer
* wire load estimate of 50 um each on the corrector outputs, 300 um on the clock trunk
Cwp dccp 0 8f
Cwn dccn 0 8f
Xbuf dccp dccn clkp clkn bufloadp bufloadn bias vccload 0 clk_buffer size=5
Cwclkp clkp 0 45f
Cwclkn clkn 0 45f

.control
set codes = ( -32 -16 0 15 31 )
set duties = ( 0.45 0.5 0.55 )

* results live in shell variables, because every reset opens a new plot
set vbcmax = -1
set vcemax = 0
set monotonic = 1
foreach din $duties
  set first = 1
  foreach code $codes

    * split the code into two's-complement bits
    let word = $code
    if word < 0
      let word = word + 64
    end
    let k = 0
    while k < 6
      let bitval = floor(word/2^k) - 2*floor(word/2^(k+1))
      set bitvalue = "$&bitval"
      set bitindex = "$&k"
      alterparam bit$bitindex = $bitvalue
      let k = k + 1
    end
    alterparam dutyin = $din
    reset
    tran 0.25p 1.6n

    * average two periods after 600 ps of settling
    let vd = v(dccp) - v(dccn)
    meas tran trise1 when vd=0 rise=4
    meas tran tfall1 when vd=0 fall=4
    meas tran trise4 when vd=0 rise=7
    meas tran tfall4 when vd=0 fall=7
    meas tran swing pp vd from=1n to=1.6n
    meas tran dccsupply avg i(vvccdcc) from=1n to=1.6n
    let cycle = (trise4 - trise1)/3
    let duty = 100*((tfall1 - trise1) + (tfall4 - trise4))/(2*cycle)
    let vclk = v(clkp) - v(clkn)
    meas tran crise1 when vclk=0 rise=4
    meas tran cfall1 when vclk=0 fall=4
    meas tran crise4 when vclk=0 rise=7
    let clkduty = 100*(cfall1 - crise1)/((crise4 - crise1)/3)

    * every HBT of the corrector and the 5 GHz buffer
    let vbc = vecmax(v(xdut.basep) - v(xdut.cascn))
    let vbc = max(vbc, vecmax(v(xdut.basen) - v(xdut.cascp)))
    let vbc = max(vbc, vecmax(v(xdut.cbase) - v(dccn)))
    let vbc = max(vbc, vecmax(v(xdut.cbase) - v(dccp)))
    let vbc = max(vbc, vecmax(v(inp) - v(vccdcc)))
    let vbc = max(vbc, vecmax(v(inn) - v(vccdcc)))
    let vbc = max(vbc, vecmax(v(dccp) - v(bufloadn)))
    let vbc = max(vbc, vecmax(v(dccn) - v(bufloadp)))
    let vbc = max(vbc, vecmax(v(bufloadp) - v(vccload)))
    let vce = vecmax(v(vccdcc) - v(xdut.basep))
    let vce = max(vce, vecmax(v(vccdcc) - v(xdut.basen)))
    let vce = max(vce, vecmax(v(xdut.cascn) - v(xdut.tail)))
    let vce = max(vce, vecmax(v(xdut.cascp) - v(xdut.tail)))
    let vce = max(vce, vecmax(v(dccn) - v(xdut.cascn)))
    let vce = max(vce, vecmax(v(dccp) - v(xdut.cascp)))
    let vce = max(vce, vecmax(v(bufloadn) - v(xbuf.tail)))
    let vce = max(vce, vecmax(v(bufloadp) - v(xbuf.tail)))
    let vce = max(vce, vecmax(v(vccload) - v(clkp)))
    let vce = max(vce, vecmax(v(vccload) - v(clkn)))
    echo "duty_in $din code $code: dcc_duty_pct $&duty clk_buffer_duty_pct $&clkduty swing $&swing vbc $&vbc vce $&vce"

    * track the worst Vbc and Vce, the steps between listed codes and the end points
    let vbcworst = max($vbcmax, vbc)
    set vbcmax = "$&vbcworst"
    let vceworst = max($vcemax, vce)
    set vcemax = "$&vceworst"
    if $first = 1
      set dutylow = "$&duty"
      set codelow = $code
      set first = 0
    else
      if duty <= $dutyprevious
        set monotonic = 0
      end
    end
    set dutyprevious = "$&duty"
    if $code = 0
      set dutyzero = "$&duty"
    end
  end
  let lsb = ($dutyprevious - $dutylow)/($code - $codelow)
  echo "dcc_lsb_pct = $&lsb"
  echo "dcc_duty_code0_pct = $dutyzero"
end
let dcc_vcc_current_ma = -1e3*dccsupply
echo "dcc_vcc_current_ma = $&dcc_vcc_current_ma"
echo "dcc_monotonic = $monotonic"
echo "dcc_vbc_max_v = $vbcmax"
echo "dcc_vce_max_v = $vcemax"

* bounce the rails at codes -32 and 31, so every gate line is seen in both states
alterparam dutyin = 0.5
alterparam bounce = 0.05
set lvmax = 0
foreach code -32 31
  let word = $code
  if word < 0
    let word = word + 64
  end
  let k = 0
  while k < 6
    let bitval = floor(word/2^k) - 2*floor(word/2^(k+1))
    set bitvalue = "$&bitval"
    set bitindex = "$&k"
    alterparam bit$bitindex = $bitvalue
    let k = k + 1
  end
  reset
  tran 0.5p 3.2n

  * every terminal pair of the code buffers' sg13_lv devices
  let top = v(vdddcc)
  let bottom = v(vssdcc)
  foreach b 0 1 2 3 4 5
    let code_in = v(c{$b})
    let line = v(xdut.c{$b})
    let lineb = v(xdut.cb{$b})
    let lv = vecmax(abs(top - code_in))
    let lv = max(lv, vecmax(abs(code_in - bottom)))
    let lv = max(lv, vecmax(abs(lineb - code_in)))
    let lv = max(lv, vecmax(abs(top - lineb)))
    let lv = max(lv, vecmax(abs(lineb - bottom)))
    let lv = max(lv, vecmax(abs(line - lineb)))
    let lv = max(lv, vecmax(abs(top - line)))
    let lv = max(lv, vecmax(abs(line - bottom)))
    let rails = vecmax(top - bottom)
    echo "bounced code $code bit $b: lv_vmax $&lv rails_vmax $&rails"
    let lvworst = max($lvmax, lv)
    set lvmax = "$&lvworst"
  end
end
echo "dcc_lv_vmax_v = $lvmax"
echo "simulated span: 15 transient runs of 1.6 ns and 2 of 3.2 ns"
.endc
.end
