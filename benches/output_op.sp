Output stage operating point at Zout 108 and 92 ohm

* All 16 mA is sunk on the txn side, the largest one-sided current of any profile,
* so the pad sits at its lowest level. The channel's DC resistance is left out of
* the 100 ohm load.

.include ../lane/tx_output.sp

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* bias block with its external resistor
* Its FFE replicas read the three predriver equivalents below.
Xbias vdd rext bias vcas_bias vcc vdd 0 enh c2cvcas c2cvclamp ffe_bias pre_p pre_n main_p main_n
+ post_p post_n bias
Rext rext 0 10k

* cascode base through 200 ohm, set to the bias block's vcas and swept for its window
Vcasoff vcc vcas_src dc 0.40
Rcas vcas_src vcas 200

* predriver equivalent
* A diode-connected npn13G2 at 1 mA gives vcc - Vbe at the switching pair's own
* density. The high level is 0.15 V below it and the swing is 300 mV, through 25 ohm.
XQref vcc vcc ref 0 npn13G2 Nx=1
Iref ref 0 dc 1m
Vhigh ref high dc 0.15
Vlow ref low dc 0.45
Rmain_p high main_p 25
Rmain_n low main_n 25
Rpost_p low post_p 25
Rpost_n high post_n 25
Rpre_p low pre_p 25
Rpre_n high pre_n 25

* enables, main bank on
Ven en_src 0 {vdd}
Ren en_src en_on 100
Ren_off en_off 0 100

* trim code at vdd levels
Vcode3 code3_src 0 dc 0
Vcode2 code2_src 0 dc 0
Vcode1 code1_src 0 dc 0
Vcode0 code0_src 0 dc 0
Rcode3 code3_src code3 100
Rcode2 code2_src code2 100
Rcode1 code1_src code1 100
Rcode0 code0_src code0 100

* bench load, 100 ohm differential, and a test current for Zout
Rload txp txn 100
Itest txp txn dc 0

Xout main_p main_n post_p post_n pre_p pre_n en_on en_on en_on en_on en_on
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_on en_on en_off en_off en_off en_off en_off en_off en_off
+ en_off en_off code3 code2 code1 code0 vcas ffe_bias txp txn vcc vdd 0 tx_output

.control
* declare before the first analysis, so that the vectors outlive each plot
let vdd_level = 0
let vcas_bias_offset = 0
let ffe_ma = vector(2)
let zout = vector(16)
let trim = 0
let trim_high = 15
let trim_low = 0
let vbc = vector(98)
let vce = vector(98)
let case = 0
let zcase = 0
let vbc_max = 0
let vce_max = 0
let tails = vector(16)
let tail_min = 0
let pad_low = 0
let vcas_offset = 0
let offset = 0
let window_low = 1
let window_high = 0
let result = vector(18)
let vbc_high = vector(98)
let vce_high = vector(98)
let vbc_low = vector(98)
let vce_low = vector(98)
let figure = 0
let one_vbc = 0
let one_vce = 0
let point = 0
let point_vbc = 0
let point_vce = 0
let point_offset = 0

op
let vdd_level = v(vdd)
let vcas_bias_offset = v(vcc) - v(vcas_bias)

* sweep the trim code for Zout
while trim < 16
  alter Vcode3 dc = vdd_level * (floor(trim / 8) % 2)
  alter Vcode2 dc = vdd_level * (floor(trim / 4) % 2)
  alter Vcode1 dc = vdd_level * (floor(trim / 2) % 2)
  alter Vcode0 dc = vdd_level * (trim % 2)
  tf v(txp,txn) Itest
  let zout[trim] = 1 / (1 / abs(transfer_function) - 1 / 100)
  let trim = trim + 1
end

* pick the codes nearest 108 and 92 ohm from outside
let trim_high = 15
let trim_low = 0
let trim = 15
while trim ge 0
  if zout[trim] ge 108
    let trim_high = trim
  end
  let trim = trim - 1
end
let trim = 0
while trim lt 16
  if zout[trim] le 92
    let trim_low = trim
  end
  let trim = trim + 1
end

while case < 2
  if case = 0
    let trim = trim_high
  else
    let trim = trim_low
  end
  alter Vcode3 dc = vdd_level * (floor(trim / 8) % 2)
  alter Vcode2 dc = vdd_level * (floor(trim / 4) % 2)
  alter Vcode1 dc = vdd_level * (floor(trim / 2) % 2)
  alter Vcode0 dc = vdd_level * (trim % 2)
  let zcase = zout[trim]

* operating point at the bias block's vcas
  alter Vcasoff dc = vcas_bias_offset
  op
  let ffe_ma[case] = 1e3 * abs(@q.xout.xcascode.xqp.qnpn13g2[ie] + @q.xout.xcascode.xqn.qnpn13g2[ie])
  let vbc[0] = v(vcas) - v(txp)
  let vce[0] = v(txp) - v(xout.colp)
  let vbc[1] = v(vcas) - v(txn)
  let vce[1] = v(txn) - v(xout.coln)
  let vbc[2] = v(main_p) - v(xout.coln)
  let vce[2] = v(xout.coln) - v(xout.xmain0.tail)
  let vbc[3] = v(main_n) - v(xout.colp)
  let vce[3] = v(xout.colp) - v(xout.xmain0.tail)
  let vbc[4] = v(main_p) - v(xout.coln)
  let vce[4] = v(xout.coln) - v(xout.xmain1.tail)
  let vbc[5] = v(main_n) - v(xout.colp)
  let vce[5] = v(xout.colp) - v(xout.xmain1.tail)
  let vbc[6] = v(main_p) - v(xout.coln)
  let vce[6] = v(xout.coln) - v(xout.xmain2.tail)
  let vbc[7] = v(main_n) - v(xout.colp)
  let vce[7] = v(xout.colp) - v(xout.xmain2.tail)
  let vbc[8] = v(main_p) - v(xout.coln)
  let vce[8] = v(xout.coln) - v(xout.xmain3.tail)
  let vbc[9] = v(main_n) - v(xout.colp)
  let vce[9] = v(xout.colp) - v(xout.xmain3.tail)
  let vbc[10] = v(main_p) - v(xout.coln)
  let vce[10] = v(xout.coln) - v(xout.xmain4.tail)
  let vbc[11] = v(main_n) - v(xout.colp)
  let vce[11] = v(xout.colp) - v(xout.xmain4.tail)
  let vbc[12] = v(main_p) - v(xout.coln)
  let vce[12] = v(xout.coln) - v(xout.xmain5.tail)
  let vbc[13] = v(main_n) - v(xout.colp)
  let vce[13] = v(xout.colp) - v(xout.xmain5.tail)
  let vbc[14] = v(main_p) - v(xout.coln)
  let vce[14] = v(xout.coln) - v(xout.xmain6.tail)
  let vbc[15] = v(main_n) - v(xout.colp)
  let vce[15] = v(xout.colp) - v(xout.xmain6.tail)
  let vbc[16] = v(main_p) - v(xout.coln)
  let vce[16] = v(xout.coln) - v(xout.xmain7.tail)
  let vbc[17] = v(main_n) - v(xout.colp)
  let vce[17] = v(xout.colp) - v(xout.xmain7.tail)
  let vbc[18] = v(main_p) - v(xout.coln)
  let vce[18] = v(xout.coln) - v(xout.xmain8.tail)
  let vbc[19] = v(main_n) - v(xout.colp)
  let vce[19] = v(xout.colp) - v(xout.xmain8.tail)
  let vbc[20] = v(main_p) - v(xout.coln)
  let vce[20] = v(xout.coln) - v(xout.xmain9.tail)
  let vbc[21] = v(main_n) - v(xout.colp)
  let vce[21] = v(xout.colp) - v(xout.xmain9.tail)
  let vbc[22] = v(main_p) - v(xout.coln)
  let vce[22] = v(xout.coln) - v(xout.xmain10.tail)
  let vbc[23] = v(main_n) - v(xout.colp)
  let vce[23] = v(xout.colp) - v(xout.xmain10.tail)
  let vbc[24] = v(main_p) - v(xout.coln)
  let vce[24] = v(xout.coln) - v(xout.xmain11.tail)
  let vbc[25] = v(main_n) - v(xout.colp)
  let vce[25] = v(xout.colp) - v(xout.xmain11.tail)
  let vbc[26] = v(main_p) - v(xout.coln)
  let vce[26] = v(xout.coln) - v(xout.xmain12.tail)
  let vbc[27] = v(main_n) - v(xout.colp)
  let vce[27] = v(xout.colp) - v(xout.xmain12.tail)
  let vbc[28] = v(main_p) - v(xout.coln)
  let vce[28] = v(xout.coln) - v(xout.xmain13.tail)
  let vbc[29] = v(main_n) - v(xout.colp)
  let vce[29] = v(xout.colp) - v(xout.xmain13.tail)
  let vbc[30] = v(main_p) - v(xout.coln)
  let vce[30] = v(xout.coln) - v(xout.xmain14.tail)
  let vbc[31] = v(main_n) - v(xout.colp)
  let vce[31] = v(xout.colp) - v(xout.xmain14.tail)
  let vbc[32] = v(main_p) - v(xout.coln)
  let vce[32] = v(xout.coln) - v(xout.xmain15.tail)
  let vbc[33] = v(main_n) - v(xout.colp)
  let vce[33] = v(xout.colp) - v(xout.xmain15.tail)
  let vbc[34] = v(post_n) - v(xout.coln)
  let vce[34] = v(xout.coln) - v(xout.xpost0.tail)
  let vbc[35] = v(post_p) - v(xout.colp)
  let vce[35] = v(xout.colp) - v(xout.xpost0.tail)
  let vbc[36] = v(post_n) - v(xout.coln)
  let vce[36] = v(xout.coln) - v(xout.xpost1.tail)
  let vbc[37] = v(post_p) - v(xout.colp)
  let vce[37] = v(xout.colp) - v(xout.xpost1.tail)
  let vbc[38] = v(post_n) - v(xout.coln)
  let vce[38] = v(xout.coln) - v(xout.xpost2.tail)
  let vbc[39] = v(post_p) - v(xout.colp)
  let vce[39] = v(xout.colp) - v(xout.xpost2.tail)
  let vbc[40] = v(post_n) - v(xout.coln)
  let vce[40] = v(xout.coln) - v(xout.xpost3.tail)
  let vbc[41] = v(post_p) - v(xout.colp)
  let vce[41] = v(xout.colp) - v(xout.xpost3.tail)
  let vbc[42] = v(post_n) - v(xout.coln)
  let vce[42] = v(xout.coln) - v(xout.xpost4.tail)
  let vbc[43] = v(post_p) - v(xout.colp)
  let vce[43] = v(xout.colp) - v(xout.xpost4.tail)
  let vbc[44] = v(post_n) - v(xout.coln)
  let vce[44] = v(xout.coln) - v(xout.xpost5.tail)
  let vbc[45] = v(post_p) - v(xout.colp)
  let vce[45] = v(xout.colp) - v(xout.xpost5.tail)
  let vbc[46] = v(pre_n) - v(xout.coln)
  let vce[46] = v(xout.coln) - v(xout.xpre0.tail)
  let vbc[47] = v(pre_p) - v(xout.colp)
  let vce[47] = v(xout.colp) - v(xout.xpre0.tail)
  let vbc[48] = v(pre_n) - v(xout.coln)
  let vce[48] = v(xout.coln) - v(xout.xpre1.tail)
  let vbc[49] = v(pre_p) - v(xout.colp)
  let vce[49] = v(xout.colp) - v(xout.xpre1.tail)
  let vbc[50] = v(pre_n) - v(xout.coln)
  let vce[50] = v(xout.coln) - v(xout.xpre2.tail)
  let vbc[51] = v(pre_p) - v(xout.colp)
  let vce[51] = v(xout.colp) - v(xout.xpre2.tail)
  let vbc[52] = v(post_n) - v(xout.coln)
  let vce[52] = v(xout.coln) - v(xout.xpostdummy0.tail)
  let vbc[53] = v(post_p) - v(xout.colp)
  let vce[53] = v(xout.colp) - v(xout.xpostdummy0.tail)
  let vbc[54] = v(post_n) - v(xout.coln)
  let vce[54] = v(xout.coln) - v(xout.xpostdummy1.tail)
  let vbc[55] = v(post_p) - v(xout.colp)
  let vce[55] = v(xout.colp) - v(xout.xpostdummy1.tail)
  let vbc[56] = v(post_n) - v(xout.coln)
  let vce[56] = v(xout.coln) - v(xout.xpostdummy2.tail)
  let vbc[57] = v(post_p) - v(xout.colp)
  let vce[57] = v(xout.colp) - v(xout.xpostdummy2.tail)
  let vbc[58] = v(post_n) - v(xout.coln)
  let vce[58] = v(xout.coln) - v(xout.xpostdummy3.tail)
  let vbc[59] = v(post_p) - v(xout.colp)
  let vce[59] = v(xout.colp) - v(xout.xpostdummy3.tail)
  let vbc[60] = v(post_n) - v(xout.coln)
  let vce[60] = v(xout.coln) - v(xout.xpostdummy4.tail)
  let vbc[61] = v(post_p) - v(xout.colp)
  let vce[61] = v(xout.colp) - v(xout.xpostdummy4.tail)
  let vbc[62] = v(post_n) - v(xout.coln)
  let vce[62] = v(xout.coln) - v(xout.xpostdummy5.tail)
  let vbc[63] = v(post_p) - v(xout.colp)
  let vce[63] = v(xout.colp) - v(xout.xpostdummy5.tail)
  let vbc[64] = v(post_n) - v(xout.coln)
  let vce[64] = v(xout.coln) - v(xout.xpostdummy6.tail)
  let vbc[65] = v(post_p) - v(xout.colp)
  let vce[65] = v(xout.colp) - v(xout.xpostdummy6.tail)
  let vbc[66] = v(post_n) - v(xout.coln)
  let vce[66] = v(xout.coln) - v(xout.xpostdummy7.tail)
  let vbc[67] = v(post_p) - v(xout.colp)
  let vce[67] = v(xout.colp) - v(xout.xpostdummy7.tail)
  let vbc[68] = v(post_n) - v(xout.coln)
  let vce[68] = v(xout.coln) - v(xout.xpostdummy8.tail)
  let vbc[69] = v(post_p) - v(xout.colp)
  let vce[69] = v(xout.colp) - v(xout.xpostdummy8.tail)
  let vbc[70] = v(post_n) - v(xout.coln)
  let vce[70] = v(xout.coln) - v(xout.xpostdummy9.tail)
  let vbc[71] = v(post_p) - v(xout.colp)
  let vce[71] = v(xout.colp) - v(xout.xpostdummy9.tail)
  let vbc[72] = v(pre_n) - v(xout.coln)
  let vce[72] = v(xout.coln) - v(xout.xpredummy0.tail)
  let vbc[73] = v(pre_p) - v(xout.colp)
  let vce[73] = v(xout.colp) - v(xout.xpredummy0.tail)
  let vbc[74] = v(pre_n) - v(xout.coln)
  let vce[74] = v(xout.coln) - v(xout.xpredummy1.tail)
  let vbc[75] = v(pre_p) - v(xout.colp)
  let vce[75] = v(xout.colp) - v(xout.xpredummy1.tail)
  let vbc[76] = v(pre_n) - v(xout.coln)
  let vce[76] = v(xout.coln) - v(xout.xpredummy2.tail)
  let vbc[77] = v(pre_p) - v(xout.colp)
  let vce[77] = v(xout.colp) - v(xout.xpredummy2.tail)
  let vbc[78] = v(pre_n) - v(xout.coln)
  let vce[78] = v(xout.coln) - v(xout.xpredummy3.tail)
  let vbc[79] = v(pre_p) - v(xout.colp)
  let vce[79] = v(xout.colp) - v(xout.xpredummy3.tail)
  let vbc[80] = v(pre_n) - v(xout.coln)
  let vce[80] = v(xout.coln) - v(xout.xpredummy4.tail)
  let vbc[81] = v(pre_p) - v(xout.colp)
  let vce[81] = v(xout.colp) - v(xout.xpredummy4.tail)
  let vbc[82] = v(pre_n) - v(xout.coln)
  let vce[82] = v(xout.coln) - v(xout.xpredummy5.tail)
  let vbc[83] = v(pre_p) - v(xout.colp)
  let vce[83] = v(xout.colp) - v(xout.xpredummy5.tail)
  let vbc[84] = v(pre_n) - v(xout.coln)
  let vce[84] = v(xout.coln) - v(xout.xpredummy6.tail)
  let vbc[85] = v(pre_p) - v(xout.colp)
  let vce[85] = v(xout.colp) - v(xout.xpredummy6.tail)
  let vbc[86] = v(pre_n) - v(xout.coln)
  let vce[86] = v(xout.coln) - v(xout.xpredummy7.tail)
  let vbc[87] = v(pre_p) - v(xout.colp)
  let vce[87] = v(xout.colp) - v(xout.xpredummy7.tail)
  let vbc[88] = v(pre_n) - v(xout.coln)
  let vce[88] = v(xout.coln) - v(xout.xpredummy8.tail)
  let vbc[89] = v(pre_p) - v(xout.colp)
  let vce[89] = v(xout.colp) - v(xout.xpredummy8.tail)
  let vbc[90] = v(pre_n) - v(xout.coln)
  let vce[90] = v(xout.coln) - v(xout.xpredummy9.tail)
  let vbc[91] = v(pre_p) - v(xout.colp)
  let vce[91] = v(xout.colp) - v(xout.xpredummy9.tail)
  let vbc[92] = v(pre_n) - v(xout.coln)
  let vce[92] = v(xout.coln) - v(xout.xpredummy10.tail)
  let vbc[93] = v(pre_p) - v(xout.colp)
  let vce[93] = v(xout.colp) - v(xout.xpredummy10.tail)
  let vbc[94] = v(pre_n) - v(xout.coln)
  let vce[94] = v(xout.coln) - v(xout.xpredummy11.tail)
  let vbc[95] = v(pre_p) - v(xout.colp)
  let vce[95] = v(xout.colp) - v(xout.xpredummy11.tail)
  let vbc[96] = v(pre_n) - v(xout.coln)
  let vce[96] = v(xout.coln) - v(xout.xpredummy12.tail)
  let vbc[97] = v(pre_p) - v(xout.colp)
  let vce[97] = v(xout.colp) - v(xout.xpredummy12.tail)
  let vbc_max = vecmax(vbc)
  let vce_max = vecmax(vce)
  let tails[0] = v(xout.xmain0.tail)
  let tails[1] = v(xout.xmain1.tail)
  let tails[2] = v(xout.xmain2.tail)
  let tails[3] = v(xout.xmain3.tail)
  let tails[4] = v(xout.xmain4.tail)
  let tails[5] = v(xout.xmain5.tail)
  let tails[6] = v(xout.xmain6.tail)
  let tails[7] = v(xout.xmain7.tail)
  let tails[8] = v(xout.xmain8.tail)
  let tails[9] = v(xout.xmain9.tail)
  let tails[10] = v(xout.xmain10.tail)
  let tails[11] = v(xout.xmain11.tail)
  let tails[12] = v(xout.xmain12.tail)
  let tails[13] = v(xout.xmain13.tail)
  let tails[14] = v(xout.xmain14.tail)
  let tails[15] = v(xout.xmain15.tail)
  let tail_min = vecmin(tails)
  let pad_low = v(txp) - v(vcc)
  if v(txn) lt v(txp)
    let pad_low = v(txn) - v(vcc)
  end
  let vcas_offset = v(vcc) - v(vcas)
  let result[case * 9] = trim
  let result[case * 9 + 1] = zcase
  let result[case * 9 + 2] = vbc_max
  let result[case * 9 + 3] = vce_max
  let result[case * 9 + 4] = tail_min
  let result[case * 9 + 5] = pad_low
  let result[case * 9 + 6] = vcas_offset
  if case = 0
    let vbc_high = vbc
    let vce_high = vce
  else
    let vbc_low = vbc
    let vce_low = vce
  end

* sweep vcas for its window
  dc Vcasoff 0.20 0.60 0.01
  let sweep_vbc = (v(vcas) - v(txp))
  let sweep_vce = (v(txp) - v(xout.colp))
  let sweep_vbc = (sweep_vbc + (v(vcas) - v(txn)) + abs(sweep_vbc - (v(vcas) - v(txn)))) / 2
  let sweep_vce = (sweep_vce + (v(txn) - v(xout.coln)) + abs(sweep_vce - (v(txn) - v(xout.coln)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain0.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain0.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain0.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain0.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain1.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain1.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain1.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain1.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain2.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain2.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain2.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain2.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain3.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain3.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain3.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain3.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain4.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain4.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain4.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain4.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain5.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain5.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain5.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain5.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain6.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain6.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain6.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain6.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain7.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain7.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain7.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain7.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain8.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain8.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain8.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain8.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain9.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain9.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain9.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain9.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain10.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain10.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain10.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain10.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain11.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain11.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain11.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain11.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain12.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain12.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain12.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain12.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain13.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain13.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain13.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain13.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain14.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain14.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain14.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain14.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_p) - v(xout.coln)) + abs(sweep_vbc - (v(main_p) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xmain15.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xmain15.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(main_n) - v(xout.colp)) + abs(sweep_vbc - (v(main_n) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xmain15.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xmain15.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpost0.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpost0.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpost0.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpost0.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpost1.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpost1.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpost1.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpost1.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpost2.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpost2.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpost2.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpost2.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpost3.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpost3.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpost3.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpost3.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpost4.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpost4.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpost4.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpost4.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpost5.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpost5.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpost5.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpost5.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpre0.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpre0.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpre0.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpre0.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpre1.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpre1.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpre1.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpre1.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpre2.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpre2.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpre2.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpre2.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpostdummy0.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpostdummy0.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpostdummy0.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpostdummy0.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpostdummy1.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpostdummy1.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpostdummy1.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpostdummy1.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpostdummy2.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpostdummy2.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpostdummy2.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpostdummy2.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpostdummy3.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpostdummy3.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpostdummy3.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpostdummy3.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpostdummy4.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpostdummy4.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpostdummy4.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpostdummy4.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpostdummy5.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpostdummy5.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpostdummy5.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpostdummy5.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpostdummy6.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpostdummy6.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpostdummy6.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpostdummy6.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpostdummy7.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpostdummy7.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpostdummy7.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpostdummy7.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpostdummy8.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpostdummy8.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpostdummy8.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpostdummy8.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_n) - v(xout.coln)) + abs(sweep_vbc - (v(post_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpostdummy9.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpostdummy9.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(post_p) - v(xout.colp)) + abs(sweep_vbc - (v(post_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpostdummy9.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpostdummy9.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy0.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy0.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy0.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy0.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy1.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy1.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy1.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy1.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy2.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy2.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy2.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy2.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy3.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy3.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy3.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy3.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy4.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy4.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy4.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy4.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy5.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy5.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy5.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy5.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy6.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy6.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy6.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy6.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy7.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy7.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy7.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy7.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy8.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy8.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy8.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy8.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy9.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy9.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy9.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy9.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy10.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy10.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy10.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy10.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy11.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy11.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy11.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy11.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_n) - v(xout.coln)) + abs(sweep_vbc - (v(pre_n) - v(xout.coln)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.coln) - v(xout.xpredummy12.tail)) + abs(sweep_vce - (v(xout.coln) - v(xout.xpredummy12.tail)))) / 2
  let sweep_vbc = (sweep_vbc + (v(pre_p) - v(xout.colp)) + abs(sweep_vbc - (v(pre_p) - v(xout.colp)))) / 2
  let sweep_vce = (sweep_vce + (v(xout.colp) - v(xout.xpredummy12.tail)) + abs(sweep_vce - (v(xout.colp) - v(xout.xpredummy12.tail)))) / 2
  let window_low = 1
  let window_high = 0
  let point = 0
  while point lt length(sweep_vbc)
    let point_vbc = sweep_vbc[point]
    let point_vce = sweep_vce[point]
    let point_offset = v(vcc)[point] - v(vcas)[point]
    if point_vbc le 0.3
      if point_vce le 1.6
        if point_offset lt window_low
          let window_low = point_offset
        end
        if point_offset gt window_high
          let window_high = point_offset
        end
      end
    end
    let point = point + 1
  end
  let result[case * 9 + 7] = window_low
  let result[case * 9 + 8] = window_high
  let case = case + 1
end

* report after the last analysis, so that no solver note splits a line
print zout
let case = 0
while case < 2
  if case = 0
    let vbc = vbc_high
    let vce = vce_high
    echo "hbt operating points at Zout 108 ohm"
  else
    let vbc = vbc_low
    let vce = vce_low
    echo "hbt operating points at Zout 92 ohm"
  end
  let one_vbc = vbc[0]
  let one_vce = vce[0]
  echo "hbt cascode_p vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[1]
  let one_vce = vce[1]
  echo "hbt cascode_n vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[2]
  let one_vce = vce[2]
  echo "hbt main0_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[3]
  let one_vce = vce[3]
  echo "hbt main0_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[4]
  let one_vce = vce[4]
  echo "hbt main1_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[5]
  let one_vce = vce[5]
  echo "hbt main1_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[6]
  let one_vce = vce[6]
  echo "hbt main2_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[7]
  let one_vce = vce[7]
  echo "hbt main2_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[8]
  let one_vce = vce[8]
  echo "hbt main3_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[9]
  let one_vce = vce[9]
  echo "hbt main3_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[10]
  let one_vce = vce[10]
  echo "hbt main4_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[11]
  let one_vce = vce[11]
  echo "hbt main4_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[12]
  let one_vce = vce[12]
  echo "hbt main5_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[13]
  let one_vce = vce[13]
  echo "hbt main5_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[14]
  let one_vce = vce[14]
  echo "hbt main6_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[15]
  let one_vce = vce[15]
  echo "hbt main6_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[16]
  let one_vce = vce[16]
  echo "hbt main7_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[17]
  let one_vce = vce[17]
  echo "hbt main7_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[18]
  let one_vce = vce[18]
  echo "hbt main8_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[19]
  let one_vce = vce[19]
  echo "hbt main8_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[20]
  let one_vce = vce[20]
  echo "hbt main9_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[21]
  let one_vce = vce[21]
  echo "hbt main9_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[22]
  let one_vce = vce[22]
  echo "hbt main10_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[23]
  let one_vce = vce[23]
  echo "hbt main10_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[24]
  let one_vce = vce[24]
  echo "hbt main11_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[25]
  let one_vce = vce[25]
  echo "hbt main11_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[26]
  let one_vce = vce[26]
  echo "hbt main12_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[27]
  let one_vce = vce[27]
  echo "hbt main12_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[28]
  let one_vce = vce[28]
  echo "hbt main13_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[29]
  let one_vce = vce[29]
  echo "hbt main13_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[30]
  let one_vce = vce[30]
  echo "hbt main14_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[31]
  let one_vce = vce[31]
  echo "hbt main14_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[32]
  let one_vce = vce[32]
  echo "hbt main15_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[33]
  let one_vce = vce[33]
  echo "hbt main15_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[34]
  let one_vce = vce[34]
  echo "hbt post0_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[35]
  let one_vce = vce[35]
  echo "hbt post0_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[36]
  let one_vce = vce[36]
  echo "hbt post1_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[37]
  let one_vce = vce[37]
  echo "hbt post1_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[38]
  let one_vce = vce[38]
  echo "hbt post2_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[39]
  let one_vce = vce[39]
  echo "hbt post2_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[40]
  let one_vce = vce[40]
  echo "hbt post3_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[41]
  let one_vce = vce[41]
  echo "hbt post3_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[42]
  let one_vce = vce[42]
  echo "hbt post4_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[43]
  let one_vce = vce[43]
  echo "hbt post4_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[44]
  let one_vce = vce[44]
  echo "hbt post5_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[45]
  let one_vce = vce[45]
  echo "hbt post5_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[46]
  let one_vce = vce[46]
  echo "hbt pre0_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[47]
  let one_vce = vce[47]
  echo "hbt pre0_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[48]
  let one_vce = vce[48]
  echo "hbt pre1_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[49]
  let one_vce = vce[49]
  echo "hbt pre1_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[50]
  let one_vce = vce[50]
  echo "hbt pre2_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[51]
  let one_vce = vce[51]
  echo "hbt pre2_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[52]
  let one_vce = vce[52]
  echo "hbt postdummy0_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[53]
  let one_vce = vce[53]
  echo "hbt postdummy0_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[54]
  let one_vce = vce[54]
  echo "hbt postdummy1_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[55]
  let one_vce = vce[55]
  echo "hbt postdummy1_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[56]
  let one_vce = vce[56]
  echo "hbt postdummy2_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[57]
  let one_vce = vce[57]
  echo "hbt postdummy2_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[58]
  let one_vce = vce[58]
  echo "hbt postdummy3_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[59]
  let one_vce = vce[59]
  echo "hbt postdummy3_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[60]
  let one_vce = vce[60]
  echo "hbt postdummy4_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[61]
  let one_vce = vce[61]
  echo "hbt postdummy4_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[62]
  let one_vce = vce[62]
  echo "hbt postdummy5_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[63]
  let one_vce = vce[63]
  echo "hbt postdummy5_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[64]
  let one_vce = vce[64]
  echo "hbt postdummy6_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[65]
  let one_vce = vce[65]
  echo "hbt postdummy6_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[66]
  let one_vce = vce[66]
  echo "hbt postdummy7_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[67]
  let one_vce = vce[67]
  echo "hbt postdummy7_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[68]
  let one_vce = vce[68]
  echo "hbt postdummy8_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[69]
  let one_vce = vce[69]
  echo "hbt postdummy8_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[70]
  let one_vce = vce[70]
  echo "hbt postdummy9_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[71]
  let one_vce = vce[71]
  echo "hbt postdummy9_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[72]
  let one_vce = vce[72]
  echo "hbt predummy0_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[73]
  let one_vce = vce[73]
  echo "hbt predummy0_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[74]
  let one_vce = vce[74]
  echo "hbt predummy1_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[75]
  let one_vce = vce[75]
  echo "hbt predummy1_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[76]
  let one_vce = vce[76]
  echo "hbt predummy2_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[77]
  let one_vce = vce[77]
  echo "hbt predummy2_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[78]
  let one_vce = vce[78]
  echo "hbt predummy3_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[79]
  let one_vce = vce[79]
  echo "hbt predummy3_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[80]
  let one_vce = vce[80]
  echo "hbt predummy4_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[81]
  let one_vce = vce[81]
  echo "hbt predummy4_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[82]
  let one_vce = vce[82]
  echo "hbt predummy5_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[83]
  let one_vce = vce[83]
  echo "hbt predummy5_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[84]
  let one_vce = vce[84]
  echo "hbt predummy6_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[85]
  let one_vce = vce[85]
  echo "hbt predummy6_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[86]
  let one_vce = vce[86]
  echo "hbt predummy7_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[87]
  let one_vce = vce[87]
  echo "hbt predummy7_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[88]
  let one_vce = vce[88]
  echo "hbt predummy8_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[89]
  let one_vce = vce[89]
  echo "hbt predummy8_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[90]
  let one_vce = vce[90]
  echo "hbt predummy9_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[91]
  let one_vce = vce[91]
  echo "hbt predummy9_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[92]
  let one_vce = vce[92]
  echo "hbt predummy10_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[93]
  let one_vce = vce[93]
  echo "hbt predummy10_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[94]
  let one_vce = vce[94]
  echo "hbt predummy11_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[95]
  let one_vce = vce[95]
  echo "hbt predummy11_b vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[96]
  let one_vce = vce[96]
  echo "hbt predummy12_a vbc $&one_vbc vce $&one_vce"
  let one_vbc = vbc[97]
  let one_vce = vce[97]
  echo "hbt predummy12_b vbc $&one_vbc vce $&one_vce"
  let case = case + 1
end
let figure = ffe_ma[0]
echo "zout108_ffe_current_ma = $&figure"
let figure = ffe_ma[1]
echo "zout92_ffe_current_ma = $&figure"
echo "vcas_bias_below_vcc_v = $&vcas_bias_offset"
let figure = result[0]
echo "zout108_code = $&figure"
let figure = result[1]
echo "zout108_ohm = $&figure"
let figure = result[2]
echo "zout108_vbc_max_v = $&figure"
let figure = result[3]
echo "zout108_vce_max_v = $&figure"
let figure = result[4]
echo "zout108_tail_min_v = $&figure"
let figure = result[5]
echo "zout108_pad_low_v = $&figure"
let figure = result[6]
echo "zout108_vcas_below_vcc_v = $&figure"
let figure = result[7]
echo "zout108_vcas_window_below_vcc_min_v = $&figure"
let figure = result[8]
echo "zout108_vcas_window_below_vcc_max_v = $&figure"
let figure = result[9]
echo "zout92_code = $&figure"
let figure = result[10]
echo "zout92_ohm = $&figure"
let figure = result[11]
echo "zout92_vbc_max_v = $&figure"
let figure = result[12]
echo "zout92_vce_max_v = $&figure"
let figure = result[13]
echo "zout92_tail_min_v = $&figure"
let figure = result[14]
echo "zout92_pad_low_v = $&figure"
let figure = result[15]
echo "zout92_vcas_below_vcc_v = $&figure"
let figure = result[16]
echo "zout92_vcas_window_below_vcc_min_v = $&figure"
let figure = result[17]
echo "zout92_vcas_window_below_vcc_max_v = $&figure"
.endc

.end
