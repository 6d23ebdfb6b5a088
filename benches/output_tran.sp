Output stage transient with a three-tap profile

* The three predriver equivalents carry one PRBS7 stream, the pre tap one UI early
* and the post tap one UI late, with 25 ps edges. The profile is pre 2, post 4 and
* main 10, and the trim code is 8.

.include ../lane/tx_output.sp

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* bias block with its external resistor, as in the lane
* It sets the cascode base and the FFE sinks, and its replicas read the three predriver equivalents below.
Xbias vdd rext bias vcas vcc vdd 0 enh c2c_vcas c2c_vclamp ffe_bias pre_p pre_n main_p main_n
+ post_p post_n bias
Rext rext 0 10k
Cext rext 0 2p

* predriver equivalents, 0.15 V and 0.45 V below vcc - Vbe, through 25 ohm
XQref vcc vcc ref 0 npn13G2 Nx=1
Iref ref 0 dc 1m
Vd_main_p ref main_p_src PWL(0.00p 0.450 600.00p 0.450 641.67p 0.150 700.00p 0.150 741.67p 0.450 1200.00p 0.450
+ 1241.67p 0.150 1400.00p 0.150 1441.67p 0.450 1800.00p 0.450 1841.67p 0.150 1900.00p 0.150
+ 1941.67p 0.450 2000.00p 0.450 2041.67p 0.150 2100.00p 0.150 2141.67p 0.450 2400.00p 0.450
+ 2441.67p 0.150 2800.00p 0.150 2841.67p 0.450 3000.00p 0.450 3041.67p 0.150 3100.00p 0.150
+ 3141.67p 0.450 3400.00p 0.450 3441.67p 0.150 3500.00p 0.150 3541.67p 0.450 3600.00p 0.450
+ 3641.67p 0.150 3800.00p 0.150 3841.67p 0.450 4000.00p 0.450 4041.67p 0.150 4300.00p 0.150
+ 4341.67p 0.450 4400.00p 0.450 4441.67p 0.150 4500.00p 0.150 4541.67p 0.450 4600.00p 0.450
+ 4641.67p 0.150 4700.00p 0.150 4741.67p 0.450 5000.00p 0.450)
Vd_main_n ref main_n_src PWL(0.00p 0.150 600.00p 0.150 641.67p 0.450 700.00p 0.450 741.67p 0.150 1200.00p 0.150
+ 1241.67p 0.450 1400.00p 0.450 1441.67p 0.150 1800.00p 0.150 1841.67p 0.450 1900.00p 0.450
+ 1941.67p 0.150 2000.00p 0.150 2041.67p 0.450 2100.00p 0.450 2141.67p 0.150 2400.00p 0.150
+ 2441.67p 0.450 2800.00p 0.450 2841.67p 0.150 3000.00p 0.150 3041.67p 0.450 3100.00p 0.450
+ 3141.67p 0.150 3400.00p 0.150 3441.67p 0.450 3500.00p 0.450 3541.67p 0.150 3600.00p 0.150
+ 3641.67p 0.450 3800.00p 0.450 3841.67p 0.150 4000.00p 0.150 4041.67p 0.450 4300.00p 0.450
+ 4341.67p 0.150 4400.00p 0.150 4441.67p 0.450 4500.00p 0.450 4541.67p 0.150 4600.00p 0.150
+ 4641.67p 0.450 4700.00p 0.450 4741.67p 0.150 5000.00p 0.150)
Rmain_p main_p_src main_p 25
Rmain_n main_n_src main_n 25
Vd_pre_p ref pre_p_src PWL(0.00p 0.450 500.00p 0.450 541.67p 0.150 600.00p 0.150 641.67p 0.450 1100.00p 0.450
+ 1141.67p 0.150 1300.00p 0.150 1341.67p 0.450 1700.00p 0.450 1741.67p 0.150 1800.00p 0.150
+ 1841.67p 0.450 1900.00p 0.450 1941.67p 0.150 2000.00p 0.150 2041.67p 0.450 2300.00p 0.450
+ 2341.67p 0.150 2700.00p 0.150 2741.67p 0.450 2900.00p 0.450 2941.67p 0.150 3000.00p 0.150
+ 3041.67p 0.450 3300.00p 0.450 3341.67p 0.150 3400.00p 0.150 3441.67p 0.450 3500.00p 0.450
+ 3541.67p 0.150 3700.00p 0.150 3741.67p 0.450 3900.00p 0.450 3941.67p 0.150 4200.00p 0.150
+ 4241.67p 0.450 4300.00p 0.450 4341.67p 0.150 4400.00p 0.150 4441.67p 0.450 4500.00p 0.450
+ 4541.67p 0.150 4600.00p 0.150 4641.67p 0.450 4900.00p 0.450)
Vd_pre_n ref pre_n_src PWL(0.00p 0.150 500.00p 0.150 541.67p 0.450 600.00p 0.450 641.67p 0.150 1100.00p 0.150
+ 1141.67p 0.450 1300.00p 0.450 1341.67p 0.150 1700.00p 0.150 1741.67p 0.450 1800.00p 0.450
+ 1841.67p 0.150 1900.00p 0.150 1941.67p 0.450 2000.00p 0.450 2041.67p 0.150 2300.00p 0.150
+ 2341.67p 0.450 2700.00p 0.450 2741.67p 0.150 2900.00p 0.150 2941.67p 0.450 3000.00p 0.450
+ 3041.67p 0.150 3300.00p 0.150 3341.67p 0.450 3400.00p 0.450 3441.67p 0.150 3500.00p 0.150
+ 3541.67p 0.450 3700.00p 0.450 3741.67p 0.150 3900.00p 0.150 3941.67p 0.450 4200.00p 0.450
+ 4241.67p 0.150 4300.00p 0.150 4341.67p 0.450 4400.00p 0.450 4441.67p 0.150 4500.00p 0.150
+ 4541.67p 0.450 4600.00p 0.450 4641.67p 0.150 4900.00p 0.150)
Rpre_p pre_p_src pre_p 25
Rpre_n pre_n_src pre_n 25
Vd_post_p ref post_p_src PWL(0.00p 0.450 700.00p 0.450 741.67p 0.150 800.00p 0.150 841.67p 0.450 1300.00p 0.450
+ 1341.67p 0.150 1500.00p 0.150 1541.67p 0.450 1900.00p 0.450 1941.67p 0.150 2000.00p 0.150
+ 2041.67p 0.450 2100.00p 0.450 2141.67p 0.150 2200.00p 0.150 2241.67p 0.450 2500.00p 0.450
+ 2541.67p 0.150 2900.00p 0.150 2941.67p 0.450 3100.00p 0.450 3141.67p 0.150 3200.00p 0.150
+ 3241.67p 0.450 3500.00p 0.450 3541.67p 0.150 3600.00p 0.150 3641.67p 0.450 3700.00p 0.450
+ 3741.67p 0.150 3900.00p 0.150 3941.67p 0.450 4100.00p 0.450 4141.67p 0.150 4400.00p 0.150
+ 4441.67p 0.450 4500.00p 0.450 4541.67p 0.150 4600.00p 0.150 4641.67p 0.450 4700.00p 0.450
+ 4741.67p 0.150 4800.00p 0.150 4841.67p 0.450 5100.00p 0.450)
Vd_post_n ref post_n_src PWL(0.00p 0.150 700.00p 0.150 741.67p 0.450 800.00p 0.450 841.67p 0.150 1300.00p 0.150
+ 1341.67p 0.450 1500.00p 0.450 1541.67p 0.150 1900.00p 0.150 1941.67p 0.450 2000.00p 0.450
+ 2041.67p 0.150 2100.00p 0.150 2141.67p 0.450 2200.00p 0.450 2241.67p 0.150 2500.00p 0.150
+ 2541.67p 0.450 2900.00p 0.450 2941.67p 0.150 3100.00p 0.150 3141.67p 0.450 3200.00p 0.450
+ 3241.67p 0.150 3500.00p 0.150 3541.67p 0.450 3600.00p 0.450 3641.67p 0.150 3700.00p 0.150
+ 3741.67p 0.450 3900.00p 0.450 3941.67p 0.150 4100.00p 0.150 4141.67p 0.450 4400.00p 0.450
+ 4441.67p 0.150 4500.00p 0.150 4541.67p 0.450 4600.00p 0.450 4641.67p 0.150 4700.00p 0.150
+ 4741.67p 0.450 4800.00p 0.450 4841.67p 0.150 5100.00p 0.150)
Rpost_p post_p_src post_p 25
Rpost_n post_n_src post_n 25

* enables and trim code 8
Ven en_src 0 {vdd}
Ren en_src en_on 100
Ren_off en_off 0 100
Vcode3 code3_src 0 dc {vdd}
Rcode3 code3_src code3 100
Rcode_low code_low 0 100

* bench load
Rload txp txn 100

Xout main_p main_n post_p post_n pre_p pre_n en_on en_on en_on en_on en_on
+ en_on en_on en_on en_on en_on en_off en_off en_off en_off
+ en_off en_off en_on en_on en_on en_on en_off en_off en_on
+ en_on en_off code3 code_low code_low code_low vcas ffe_bias txp txn vcc vdd 0 tx_output

.control
tran 1p 4900p
let vout = v(txp) - v(txn)
meas tran swing_high max vout from=1n to=4900p
meas tran swing_low min vout from=1n to=4900p
let run_vbc = (v(vcas) - v(txp))
let run_vce = (v(txp) - v(xout.colp))
let run_vbc = (run_vbc + (v(vcas) - v(txn)) + abs(run_vbc - (v(vcas) - v(txn)))) / 2
let run_vce = (run_vce + (v(txn) - v(xout.coln)) + abs(run_vce - (v(txn) - v(xout.coln)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain0.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain0.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain0.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain0.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain1.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain1.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain1.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain1.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain2.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain2.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain2.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain2.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain3.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain3.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain3.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain3.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain4.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain4.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain4.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain4.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain5.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain5.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain5.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain5.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain6.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain6.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain6.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain6.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain7.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain7.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain7.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain7.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain8.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain8.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain8.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain8.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain9.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain9.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain9.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain9.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain10.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain10.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain10.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain10.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain11.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain11.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain11.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain11.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain12.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain12.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain12.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain12.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain13.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain13.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain13.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain13.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain14.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain14.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain14.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain14.tail)))) / 2
let run_vbc = (run_vbc + (v(main_p) - v(xout.coln)) + abs(run_vbc - (v(main_p) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xmain15.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xmain15.tail)))) / 2
let run_vbc = (run_vbc + (v(main_n) - v(xout.colp)) + abs(run_vbc - (v(main_n) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xmain15.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xmain15.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpost0.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpost0.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpost0.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpost0.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpost1.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpost1.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpost1.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpost1.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpost2.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpost2.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpost2.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpost2.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpost3.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpost3.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpost3.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpost3.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpost4.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpost4.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpost4.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpost4.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpost5.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpost5.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpost5.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpost5.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpre0.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpre0.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpre0.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpre0.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpre1.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpre1.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpre1.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpre1.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpre2.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpre2.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpre2.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpre2.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpostdummy0.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpostdummy0.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpostdummy0.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpostdummy0.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpostdummy1.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpostdummy1.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpostdummy1.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpostdummy1.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpostdummy2.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpostdummy2.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpostdummy2.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpostdummy2.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpostdummy3.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpostdummy3.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpostdummy3.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpostdummy3.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpostdummy4.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpostdummy4.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpostdummy4.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpostdummy4.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpostdummy5.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpostdummy5.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpostdummy5.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpostdummy5.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpostdummy6.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpostdummy6.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpostdummy6.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpostdummy6.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpostdummy7.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpostdummy7.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpostdummy7.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpostdummy7.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpostdummy8.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpostdummy8.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpostdummy8.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpostdummy8.tail)))) / 2
let run_vbc = (run_vbc + (v(post_n) - v(xout.coln)) + abs(run_vbc - (v(post_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpostdummy9.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpostdummy9.tail)))) / 2
let run_vbc = (run_vbc + (v(post_p) - v(xout.colp)) + abs(run_vbc - (v(post_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpostdummy9.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpostdummy9.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy0.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy0.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy0.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy0.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy1.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy1.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy1.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy1.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy2.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy2.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy2.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy2.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy3.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy3.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy3.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy3.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy4.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy4.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy4.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy4.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy5.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy5.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy5.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy5.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy6.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy6.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy6.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy6.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy7.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy7.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy7.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy7.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy8.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy8.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy8.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy8.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy9.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy9.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy9.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy9.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy10.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy10.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy10.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy10.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy11.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy11.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy11.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy11.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_n) - v(xout.coln)) + abs(run_vbc - (v(pre_n) - v(xout.coln)))) / 2
let run_vce = (run_vce + (v(xout.coln) - v(xout.xpredummy12.tail)) + abs(run_vce - (v(xout.coln) - v(xout.xpredummy12.tail)))) / 2
let run_vbc = (run_vbc + (v(pre_p) - v(xout.colp)) + abs(run_vbc - (v(pre_p) - v(xout.colp)))) / 2
let run_vce = (run_vce + (v(xout.colp) - v(xout.xpredummy12.tail)) + abs(run_vce - (v(xout.colp) - v(xout.xpredummy12.tail)))) / 2
meas tran vbc_peak max run_vbc from=0.5n to=4900p

* cascode alone, against the lower pad
let pad_low = (v(txp) + v(txn) - abs(v(txp) - v(txn)))/2
let cascode_vbc = v(vcas) - pad_low
meas tran cascode_vbc_peak max cascode_vbc from=0.5n to=4900p
meas tran pad_low_min min pad_low from=0.5n to=4900p
let pad_low_below_vcc = vecmax(v(vcc)) - pad_low_min
meas tran vce_peak max run_vce from=0.5n to=4900p
let swing_ppd = swing_high - swing_low
echo "output_swing_ppd_v = $&swing_ppd"
echo "hbt_vbc_peak_v = $&vbc_peak"
echo "hbt_vce_peak_v = $&vce_peak"
echo "cascode_vbc_peak_v = $&cascode_vbc_peak"
echo "pad_low_below_vcc_v = $&pad_low_below_vcc"
wrdata output_tran.txt vout
.endc

.end
