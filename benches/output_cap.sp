Output capacitance of each side at 5 GHz

* Each piece on a pad is fed through its own ammeter, and the pads are driven
* differentially from their operating levels with 16 mA sunk on the txn side.
* The main bank stands in for all three, because the other segments sit behind
* the cascode's emitters.

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* bias block with its external resistor, as in the lane
* It sets the cascode base and the FFE sinks. Its replicas read the main predriver equivalent
* on all three ports, as the main bank stands in for all three.
Xbias vdd rext bias vcas vcc vdd 0 enh c2c_vcas c2c_vclamp ffe_bias main_p main_n main_p main_n
+ main_p main_n bias
Rext rext 0 10k
Cext rext 0 2p

* predriver equivalent, as in the operating-point testbench
XQref vcc vcc ref 0 npn13G2 Nx=1
Iref ref 0 dc 1m
Vhigh ref high dc 0.15
Vlow ref low dc 0.45
Rmain_p high main_p 25
Rmain_n low main_n 25
Ven en_src 0 {vdd}
Ren en_src en_on 100

* main bank, all 16 segments on
Xseg0 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg1 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg2 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg3 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg4 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg5 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg6 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg7 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg8 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg9 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg10 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg11 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg12 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg13 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg14 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment
Xseg15 main_p main_n colp coln en_on ffe_bias vcc 0 ffe_segment

* trim code at vdd levels, set by the control loop
Vcode3 code3 0 dc 0
Vcode2 code2 0 dc 0
Vcode1 code1 0 dc 0
Vcode0 code0 0 dc 0
Xlevel code3 code2 code1 code0 trim3 trim2 trim1 trim0 vcc vdd 0 level_up

* pads driven differentially at their operating levels
Vpadp padp 0 dc {vcc-0.2} ac 1
Vpadn padn 0 dc {vcc-0.64} ac 1 180

* p side, each piece through its own ammeter
Vam_esd_p padp esd_p 0
Vam_cas_p padp cas_p 0
Vam_term_p padp term_p 0
Vam_wire_p padp wire_p 0
Xpad_p esd_p vcc 0 pad_esd
Cwire_p wire_p 0 40f    ; the lane's wire load estimate at each pad

* n side
Vam_esd_n padn esd_n 0
Vam_cas_n padn cas_n 0
Vam_term_n padn term_n 0
Vam_wire_n padn wire_n 0
Xpad_n esd_n vcc 0 pad_esd
Cwire_n wire_n 0 40f

Xcascode colp coln cas_p cas_n vcas vcc 0 output_cascode
Xterm term_p term_n trim3 trim2 trim1 trim0 vcc 0 termination

.control
* declare before the first analysis, so that the vectors outlive each plot
let vdd_level = 0
let trim = 0
let zdiff = vector(16)
let chosen = 15
let omega = 2 * pi * 5e9
let y = 0
let gamma = 0
let c_esd = 0
let c_cas = 0
let c_term = 0
let c_wire = 0
let c_total = 0
let r_side = 0
let rl = 0
let side = 0
let zcase = 0

op
let vdd_level = v(vdd)

* find the code nearest 108 ohm from above, at 1 MHz
while trim < 16
  alter Vcode3 dc = vdd_level * (floor(trim / 8) % 2)
  alter Vcode2 dc = vdd_level * (floor(trim / 4) % 2)
  alter Vcode1 dc = vdd_level * (floor(trim / 2) % 2)
  alter Vcode0 dc = vdd_level * (trim % 2)
  ac lin 1 1e6 1e6
  let y = (i(Vam_term_p) + i(Vam_cas_p)) / v(padp)
  let zdiff[trim] = 2 / real(y)
  let trim = trim + 1
end
print zdiff
let trim = 15
while trim ge 0
  if zdiff[trim] ge 108
    let chosen = trim
  end
  let trim = trim - 1
end
let trim = chosen
alter Vcode3 dc = vdd_level * (floor(trim / 8) % 2)
alter Vcode2 dc = vdd_level * (floor(trim / 4) % 2)
alter Vcode1 dc = vdd_level * (floor(trim / 2) % 2)
alter Vcode0 dc = vdd_level * (trim % 2)
ac lin 1 5e9 5e9

* p side
let c_esd = imag(i(Vam_esd_p) / v(padp)) / omega * 1e15
let c_cas = imag(i(Vam_cas_p) / v(padp)) / omega * 1e15
let c_term = imag(i(Vam_term_p) / v(padp)) / omega * 1e15
let c_wire = imag(i(Vam_wire_p) / v(padp)) / omega * 1e15
let y = (i(Vam_esd_p) + i(Vam_cas_p) + i(Vam_term_p) + i(Vam_wire_p)) / v(padp)
let c_total = imag(y) / omega * 1e15
let r_side = 1 / real(y)
let gamma = (1 - 50 * y) / (1 + 50 * y)
let rl = -20 * log10(abs(gamma))
let zcase = zdiff[trim]
echo "trim_code = $&trim"
echo "zout_low_frequency_ohm = $&zcase"
echo "p_pad_esd_ff = $&c_esd"
echo "p_cascode_ff = $&c_cas"
echo "p_termination_ff = $&c_term"
echo "p_wiring_ff = $&c_wire"
echo "p_total_ff = $&c_total"
echo "p_side_ohm = $&r_side"
echo "p_return_loss_db = $&rl"

* n side
let c_esd = imag(i(Vam_esd_n) / v(padn)) / omega * 1e15
let c_cas = imag(i(Vam_cas_n) / v(padn)) / omega * 1e15
let c_term = imag(i(Vam_term_n) / v(padn)) / omega * 1e15
let c_wire = imag(i(Vam_wire_n) / v(padn)) / omega * 1e15
let y = (i(Vam_esd_n) + i(Vam_cas_n) + i(Vam_term_n) + i(Vam_wire_n)) / v(padn)
let c_total = imag(y) / omega * 1e15
let r_side = 1 / real(y)
let gamma = (1 - 50 * y) / (1 + 50 * y)
let rl = -20 * log10(abs(gamma))
echo "n_pad_esd_ff = $&c_esd"
echo "n_cascode_ff = $&c_cas"
echo "n_termination_ff = $&c_term"
echo "n_wiring_ff = $&c_wire"
echo "n_total_ff = $&c_total"
echo "n_side_ohm = $&r_side"
echo "n_return_loss_db = $&rl"
.endc

.end
