* Transmitter output stage

.subckt tx_output main_p main_n post_p post_n pre_p pre_n en_main0 en_main1 en_main2
+ en_main3 en_main4 en_main5 en_main6 en_main7 en_main8 en_main9 en_main10 en_main11
+ en_main12 en_main13 en_main14 en_main15 en_post0 en_post1 en_post2 en_post3 en_post4
+ en_post5 en_pre0 en_pre1 en_pre2 code3 code2 code1 code0 vcas bias txp txn vcc vdd vss

* main bank
Xmain0 main_p main_n colp coln en_main0 bias vcc vss ffe_segment
Xmain1 main_p main_n colp coln en_main1 bias vcc vss ffe_segment
Xmain2 main_p main_n colp coln en_main2 bias vcc vss ffe_segment
Xmain3 main_p main_n colp coln en_main3 bias vcc vss ffe_segment
Xmain4 main_p main_n colp coln en_main4 bias vcc vss ffe_segment
Xmain5 main_p main_n colp coln en_main5 bias vcc vss ffe_segment
Xmain6 main_p main_n colp coln en_main6 bias vcc vss ffe_segment
Xmain7 main_p main_n colp coln en_main7 bias vcc vss ffe_segment
Xmain8 main_p main_n colp coln en_main8 bias vcc vss ffe_segment
Xmain9 main_p main_n colp coln en_main9 bias vcc vss ffe_segment
Xmain10 main_p main_n colp coln en_main10 bias vcc vss ffe_segment
Xmain11 main_p main_n colp coln en_main11 bias vcc vss ffe_segment
Xmain12 main_p main_n colp coln en_main12 bias vcc vss ffe_segment
Xmain13 main_p main_n colp coln en_main13 bias vcc vss ffe_segment
Xmain14 main_p main_n colp coln en_main14 bias vcc vss ffe_segment
Xmain15 main_p main_n colp coln en_main15 bias vcc vss ffe_segment

* post bank, inverted by swapping its inputs
Xpost0 post_n post_p colp coln en_post0 bias vcc vss ffe_segment
Xpost1 post_n post_p colp coln en_post1 bias vcc vss ffe_segment
Xpost2 post_n post_p colp coln en_post2 bias vcc vss ffe_segment
Xpost3 post_n post_p colp coln en_post3 bias vcc vss ffe_segment
Xpost4 post_n post_p colp coln en_post4 bias vcc vss ffe_segment
Xpost5 post_n post_p colp coln en_post5 bias vcc vss ffe_segment

* pre bank, inverted by swapping its inputs
Xpre0 pre_n pre_p colp coln en_pre0 bias vcc vss ffe_segment
Xpre1 pre_n pre_p colp coln en_pre1 bias vcc vss ffe_segment
Xpre2 pre_n pre_p colp coln en_pre2 bias vcc vss ffe_segment

* dummy segments, always off
* They pad the post and pre banks to 16 inputs, so every predriver sees the main bank's
* load. Their collectors join the bus to keep the bases' Vbc as in a live segment.
Xpostdummy0 post_n post_p colp coln vss bias vcc vss ffe_segment
Xpostdummy1 post_n post_p colp coln vss bias vcc vss ffe_segment
Xpostdummy2 post_n post_p colp coln vss bias vcc vss ffe_segment
Xpostdummy3 post_n post_p colp coln vss bias vcc vss ffe_segment
Xpostdummy4 post_n post_p colp coln vss bias vcc vss ffe_segment
Xpostdummy5 post_n post_p colp coln vss bias vcc vss ffe_segment
Xpostdummy6 post_n post_p colp coln vss bias vcc vss ffe_segment
Xpostdummy7 post_n post_p colp coln vss bias vcc vss ffe_segment
Xpostdummy8 post_n post_p colp coln vss bias vcc vss ffe_segment
Xpostdummy9 post_n post_p colp coln vss bias vcc vss ffe_segment
Xpredummy0 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy1 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy2 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy3 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy4 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy5 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy6 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy7 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy8 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy9 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy10 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy11 pre_n pre_p colp coln vss bias vcc vss ffe_segment
Xpredummy12 pre_n pre_p colp coln vss bias vcc vss ffe_segment

* bank inputs, wire load estimate: 150 um along each bank
Cmain_p main_p vss 20f
Cmain_n main_n vss 20f
Cpost_p post_p vss 20f
Cpost_n post_n vss 20f
Cpre_p pre_p vss 20f
Cpre_n pre_n vss 20f

* collector bus, wire load estimate: 300 um past 48 segments
Ccolp colp vss 40f
Ccoln coln vss 40f

* cascode under the pads
Xcascode colp coln txp txn vcas vcc vss output_cascode

* termination and its code
Xlevel code3 code2 code1 code0 trim3 trim2 trim1 trim0 vcc vdd vss level_up
Xterm txp txn trim3 trim2 trim1 trim0 vcc vss termination

* pad side, wire load estimate: 100 um of wide TopMetal2 from cascode to pad
Cwirep txp vss 40f
Cwiren txn vss 40f

* pads
Xpadp txp vcc vss pad_esd
Xpadn txn vcc vss pad_esd

.ends tx_output
