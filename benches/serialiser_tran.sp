Serialiser transient, 8:4, 4:2 and final stage with their clocks
* cells: cml_latch, cml_mux, final_mux, spiral_fm, clk_buffer, dcc, predriver, spiral_pd

.include $ROOT/lane/ser8to4.sp
.include $ROOT/lane/ser4to2.sp
.include $ROOT/lane/final_stage.sp
.include $ROOT/lane/clocks.sp

* supplies, ramped from zero in 100 ns with a corner every 0.5 ns as in the lane
* The bias block's operating point fails at slow_hot and fast_cold, so the run starts from
* the ramp, en rises at 120 ns, and clocks and streams start at t0 once the bias line has
* settled. Saving starts 50 ns before t0.
.param t0=900n
Vcc vcc 0 PWL(0 0 5.0000e-10 {vcc*0.0050} 1.0000e-09 {vcc*0.0100} 1.5000e-09 {vcc*0.0150}
+ 2.0000e-09 {vcc*0.0200} 2.5000e-09 {vcc*0.0250} 3.0000e-09 {vcc*0.0300}
+ 3.5000e-09 {vcc*0.0350} 4.0000e-09 {vcc*0.0400} 4.5000e-09 {vcc*0.0450}
+ 5.0000e-09 {vcc*0.0500} 5.5000e-09 {vcc*0.0550} 6.0000e-09 {vcc*0.0600}
+ 6.5000e-09 {vcc*0.0650} 7.0000e-09 {vcc*0.0700} 7.5000e-09 {vcc*0.0750}
+ 8.0000e-09 {vcc*0.0800} 8.5000e-09 {vcc*0.0850} 9.0000e-09 {vcc*0.0900}
+ 9.5000e-09 {vcc*0.0950} 1.0000e-08 {vcc*0.1000} 1.0500e-08 {vcc*0.1050}
+ 1.1000e-08 {vcc*0.1100} 1.1500e-08 {vcc*0.1150} 1.2000e-08 {vcc*0.1200}
+ 1.2500e-08 {vcc*0.1250} 1.3000e-08 {vcc*0.1300} 1.3500e-08 {vcc*0.1350}
+ 1.4000e-08 {vcc*0.1400} 1.4500e-08 {vcc*0.1450} 1.5000e-08 {vcc*0.1500}
+ 1.5500e-08 {vcc*0.1550} 1.6000e-08 {vcc*0.1600} 1.6500e-08 {vcc*0.1650}
+ 1.7000e-08 {vcc*0.1700} 1.7500e-08 {vcc*0.1750} 1.8000e-08 {vcc*0.1800}
+ 1.8500e-08 {vcc*0.1850} 1.9000e-08 {vcc*0.1900} 1.9500e-08 {vcc*0.1950}
+ 2.0000e-08 {vcc*0.2000} 2.0500e-08 {vcc*0.2050} 2.1000e-08 {vcc*0.2100}
+ 2.1500e-08 {vcc*0.2150} 2.2000e-08 {vcc*0.2200} 2.2500e-08 {vcc*0.2250}
+ 2.3000e-08 {vcc*0.2300} 2.3500e-08 {vcc*0.2350} 2.4000e-08 {vcc*0.2400}
+ 2.4500e-08 {vcc*0.2450} 2.5000e-08 {vcc*0.2500} 2.5500e-08 {vcc*0.2550}
+ 2.6000e-08 {vcc*0.2600} 2.6500e-08 {vcc*0.2650} 2.7000e-08 {vcc*0.2700}
+ 2.7500e-08 {vcc*0.2750} 2.8000e-08 {vcc*0.2800} 2.8500e-08 {vcc*0.2850}
+ 2.9000e-08 {vcc*0.2900} 2.9500e-08 {vcc*0.2950} 3.0000e-08 {vcc*0.3000}
+ 3.0500e-08 {vcc*0.3050} 3.1000e-08 {vcc*0.3100} 3.1500e-08 {vcc*0.3150}
+ 3.2000e-08 {vcc*0.3200} 3.2500e-08 {vcc*0.3250} 3.3000e-08 {vcc*0.3300}
+ 3.3500e-08 {vcc*0.3350} 3.4000e-08 {vcc*0.3400} 3.4500e-08 {vcc*0.3450}
+ 3.5000e-08 {vcc*0.3500} 3.5500e-08 {vcc*0.3550} 3.6000e-08 {vcc*0.3600}
+ 3.6500e-08 {vcc*0.3650} 3.7000e-08 {vcc*0.3700} 3.7500e-08 {vcc*0.3750}
+ 3.8000e-08 {vcc*0.3800} 3.8500e-08 {vcc*0.3850} 3.9000e-08 {vcc*0.3900}
+ 3.9500e-08 {vcc*0.3950} 4.0000e-08 {vcc*0.4000} 4.0500e-08 {vcc*0.4050}
+ 4.1000e-08 {vcc*0.4100} 4.1500e-08 {vcc*0.4150} 4.2000e-08 {vcc*0.4200}
+ 4.2500e-08 {vcc*0.4250} 4.3000e-08 {vcc*0.4300} 4.3500e-08 {vcc*0.4350}
+ 4.4000e-08 {vcc*0.4400} 4.4500e-08 {vcc*0.4450} 4.5000e-08 {vcc*0.4500}
+ 4.5500e-08 {vcc*0.4550} 4.6000e-08 {vcc*0.4600} 4.6500e-08 {vcc*0.4650}
+ 4.7000e-08 {vcc*0.4700} 4.7500e-08 {vcc*0.4750} 4.8000e-08 {vcc*0.4800}
+ 4.8500e-08 {vcc*0.4850} 4.9000e-08 {vcc*0.4900} 4.9500e-08 {vcc*0.4950}
+ 5.0000e-08 {vcc*0.5000} 5.0500e-08 {vcc*0.5050} 5.1000e-08 {vcc*0.5100}
+ 5.1500e-08 {vcc*0.5150} 5.2000e-08 {vcc*0.5200} 5.2500e-08 {vcc*0.5250}
+ 5.3000e-08 {vcc*0.5300} 5.3500e-08 {vcc*0.5350} 5.4000e-08 {vcc*0.5400}
+ 5.4500e-08 {vcc*0.5450} 5.5000e-08 {vcc*0.5500} 5.5500e-08 {vcc*0.5550}
+ 5.6000e-08 {vcc*0.5600} 5.6500e-08 {vcc*0.5650} 5.7000e-08 {vcc*0.5700}
+ 5.7500e-08 {vcc*0.5750} 5.8000e-08 {vcc*0.5800} 5.8500e-08 {vcc*0.5850}
+ 5.9000e-08 {vcc*0.5900} 5.9500e-08 {vcc*0.5950} 6.0000e-08 {vcc*0.6000}
+ 6.0500e-08 {vcc*0.6050} 6.1000e-08 {vcc*0.6100} 6.1500e-08 {vcc*0.6150}
+ 6.2000e-08 {vcc*0.6200} 6.2500e-08 {vcc*0.6250} 6.3000e-08 {vcc*0.6300}
+ 6.3500e-08 {vcc*0.6350} 6.4000e-08 {vcc*0.6400} 6.4500e-08 {vcc*0.6450}
+ 6.5000e-08 {vcc*0.6500} 6.5500e-08 {vcc*0.6550} 6.6000e-08 {vcc*0.6600}
+ 6.6500e-08 {vcc*0.6650} 6.7000e-08 {vcc*0.6700} 6.7500e-08 {vcc*0.6750}
+ 6.8000e-08 {vcc*0.6800} 6.8500e-08 {vcc*0.6850} 6.9000e-08 {vcc*0.6900}
+ 6.9500e-08 {vcc*0.6950} 7.0000e-08 {vcc*0.7000} 7.0500e-08 {vcc*0.7050}
+ 7.1000e-08 {vcc*0.7100} 7.1500e-08 {vcc*0.7150} 7.2000e-08 {vcc*0.7200}
+ 7.2500e-08 {vcc*0.7250} 7.3000e-08 {vcc*0.7300} 7.3500e-08 {vcc*0.7350}
+ 7.4000e-08 {vcc*0.7400} 7.4500e-08 {vcc*0.7450} 7.5000e-08 {vcc*0.7500}
+ 7.5500e-08 {vcc*0.7550} 7.6000e-08 {vcc*0.7600} 7.6500e-08 {vcc*0.7650}
+ 7.7000e-08 {vcc*0.7700} 7.7500e-08 {vcc*0.7750} 7.8000e-08 {vcc*0.7800}
+ 7.8500e-08 {vcc*0.7850} 7.9000e-08 {vcc*0.7900} 7.9500e-08 {vcc*0.7950}
+ 8.0000e-08 {vcc*0.8000} 8.0500e-08 {vcc*0.8050} 8.1000e-08 {vcc*0.8100}
+ 8.1500e-08 {vcc*0.8150} 8.2000e-08 {vcc*0.8200} 8.2500e-08 {vcc*0.8250}
+ 8.3000e-08 {vcc*0.8300} 8.3500e-08 {vcc*0.8350} 8.4000e-08 {vcc*0.8400}
+ 8.4500e-08 {vcc*0.8450} 8.5000e-08 {vcc*0.8500} 8.5500e-08 {vcc*0.8550}
+ 8.6000e-08 {vcc*0.8600} 8.6500e-08 {vcc*0.8650} 8.7000e-08 {vcc*0.8700}
+ 8.7500e-08 {vcc*0.8750} 8.8000e-08 {vcc*0.8800} 8.8500e-08 {vcc*0.8850}
+ 8.9000e-08 {vcc*0.8900} 8.9500e-08 {vcc*0.8950} 9.0000e-08 {vcc*0.9000}
+ 9.0500e-08 {vcc*0.9050} 9.1000e-08 {vcc*0.9100} 9.1500e-08 {vcc*0.9150}
+ 9.2000e-08 {vcc*0.9200} 9.2500e-08 {vcc*0.9250} 9.3000e-08 {vcc*0.9300}
+ 9.3500e-08 {vcc*0.9350} 9.4000e-08 {vcc*0.9400} 9.4500e-08 {vcc*0.9450}
+ 9.5000e-08 {vcc*0.9500} 9.5500e-08 {vcc*0.9550} 9.6000e-08 {vcc*0.9600}
+ 9.6500e-08 {vcc*0.9650} 9.7000e-08 {vcc*0.9700} 9.7500e-08 {vcc*0.9750}
+ 9.8000e-08 {vcc*0.9800} 9.8500e-08 {vcc*0.9850} 9.9000e-08 {vcc*0.9900}
+ 9.9500e-08 {vcc*0.9950} 1.0000e-07 {vcc*1.0000})
Vdd vdd 0 PWL(0 0 5.0000e-10 {vdd*0.0050} 1.0000e-09 {vdd*0.0100} 1.5000e-09 {vdd*0.0150}
+ 2.0000e-09 {vdd*0.0200} 2.5000e-09 {vdd*0.0250} 3.0000e-09 {vdd*0.0300}
+ 3.5000e-09 {vdd*0.0350} 4.0000e-09 {vdd*0.0400} 4.5000e-09 {vdd*0.0450}
+ 5.0000e-09 {vdd*0.0500} 5.5000e-09 {vdd*0.0550} 6.0000e-09 {vdd*0.0600}
+ 6.5000e-09 {vdd*0.0650} 7.0000e-09 {vdd*0.0700} 7.5000e-09 {vdd*0.0750}
+ 8.0000e-09 {vdd*0.0800} 8.5000e-09 {vdd*0.0850} 9.0000e-09 {vdd*0.0900}
+ 9.5000e-09 {vdd*0.0950} 1.0000e-08 {vdd*0.1000} 1.0500e-08 {vdd*0.1050}
+ 1.1000e-08 {vdd*0.1100} 1.1500e-08 {vdd*0.1150} 1.2000e-08 {vdd*0.1200}
+ 1.2500e-08 {vdd*0.1250} 1.3000e-08 {vdd*0.1300} 1.3500e-08 {vdd*0.1350}
+ 1.4000e-08 {vdd*0.1400} 1.4500e-08 {vdd*0.1450} 1.5000e-08 {vdd*0.1500}
+ 1.5500e-08 {vdd*0.1550} 1.6000e-08 {vdd*0.1600} 1.6500e-08 {vdd*0.1650}
+ 1.7000e-08 {vdd*0.1700} 1.7500e-08 {vdd*0.1750} 1.8000e-08 {vdd*0.1800}
+ 1.8500e-08 {vdd*0.1850} 1.9000e-08 {vdd*0.1900} 1.9500e-08 {vdd*0.1950}
+ 2.0000e-08 {vdd*0.2000} 2.0500e-08 {vdd*0.2050} 2.1000e-08 {vdd*0.2100}
+ 2.1500e-08 {vdd*0.2150} 2.2000e-08 {vdd*0.2200} 2.2500e-08 {vdd*0.2250}
+ 2.3000e-08 {vdd*0.2300} 2.3500e-08 {vdd*0.2350} 2.4000e-08 {vdd*0.2400}
+ 2.4500e-08 {vdd*0.2450} 2.5000e-08 {vdd*0.2500} 2.5500e-08 {vdd*0.2550}
+ 2.6000e-08 {vdd*0.2600} 2.6500e-08 {vdd*0.2650} 2.7000e-08 {vdd*0.2700}
+ 2.7500e-08 {vdd*0.2750} 2.8000e-08 {vdd*0.2800} 2.8500e-08 {vdd*0.2850}
+ 2.9000e-08 {vdd*0.2900} 2.9500e-08 {vdd*0.2950} 3.0000e-08 {vdd*0.3000}
+ 3.0500e-08 {vdd*0.3050} 3.1000e-08 {vdd*0.3100} 3.1500e-08 {vdd*0.3150}
+ 3.2000e-08 {vdd*0.3200} 3.2500e-08 {vdd*0.3250} 3.3000e-08 {vdd*0.3300}
+ 3.3500e-08 {vdd*0.3350} 3.4000e-08 {vdd*0.3400} 3.4500e-08 {vdd*0.3450}
+ 3.5000e-08 {vdd*0.3500} 3.5500e-08 {vdd*0.3550} 3.6000e-08 {vdd*0.3600}
+ 3.6500e-08 {vdd*0.3650} 3.7000e-08 {vdd*0.3700} 3.7500e-08 {vdd*0.3750}
+ 3.8000e-08 {vdd*0.3800} 3.8500e-08 {vdd*0.3850} 3.9000e-08 {vdd*0.3900}
+ 3.9500e-08 {vdd*0.3950} 4.0000e-08 {vdd*0.4000} 4.0500e-08 {vdd*0.4050}
+ 4.1000e-08 {vdd*0.4100} 4.1500e-08 {vdd*0.4150} 4.2000e-08 {vdd*0.4200}
+ 4.2500e-08 {vdd*0.4250} 4.3000e-08 {vdd*0.4300} 4.3500e-08 {vdd*0.4350}
+ 4.4000e-08 {vdd*0.4400} 4.4500e-08 {vdd*0.4450} 4.5000e-08 {vdd*0.4500}
+ 4.5500e-08 {vdd*0.4550} 4.6000e-08 {vdd*0.4600} 4.6500e-08 {vdd*0.4650}
+ 4.7000e-08 {vdd*0.4700} 4.7500e-08 {vdd*0.4750} 4.8000e-08 {vdd*0.4800}
+ 4.8500e-08 {vdd*0.4850} 4.9000e-08 {vdd*0.4900} 4.9500e-08 {vdd*0.4950}
+ 5.0000e-08 {vdd*0.5000} 5.0500e-08 {vdd*0.5050} 5.1000e-08 {vdd*0.5100}
+ 5.1500e-08 {vdd*0.5150} 5.2000e-08 {vdd*0.5200} 5.2500e-08 {vdd*0.5250}
+ 5.3000e-08 {vdd*0.5300} 5.3500e-08 {vdd*0.5350} 5.4000e-08 {vdd*0.5400}
+ 5.4500e-08 {vdd*0.5450} 5.5000e-08 {vdd*0.5500} 5.5500e-08 {vdd*0.5550}
+ 5.6000e-08 {vdd*0.5600} 5.6500e-08 {vdd*0.5650} 5.7000e-08 {vdd*0.5700}
+ 5.7500e-08 {vdd*0.5750} 5.8000e-08 {vdd*0.5800} 5.8500e-08 {vdd*0.5850}
+ 5.9000e-08 {vdd*0.5900} 5.9500e-08 {vdd*0.5950} 6.0000e-08 {vdd*0.6000}
+ 6.0500e-08 {vdd*0.6050} 6.1000e-08 {vdd*0.6100} 6.1500e-08 {vdd*0.6150}
+ 6.2000e-08 {vdd*0.6200} 6.2500e-08 {vdd*0.6250} 6.3000e-08 {vdd*0.6300}
+ 6.3500e-08 {vdd*0.6350} 6.4000e-08 {vdd*0.6400} 6.4500e-08 {vdd*0.6450}
+ 6.5000e-08 {vdd*0.6500} 6.5500e-08 {vdd*0.6550} 6.6000e-08 {vdd*0.6600}
+ 6.6500e-08 {vdd*0.6650} 6.7000e-08 {vdd*0.6700} 6.7500e-08 {vdd*0.6750}
+ 6.8000e-08 {vdd*0.6800} 6.8500e-08 {vdd*0.6850} 6.9000e-08 {vdd*0.6900}
+ 6.9500e-08 {vdd*0.6950} 7.0000e-08 {vdd*0.7000} 7.0500e-08 {vdd*0.7050}
+ 7.1000e-08 {vdd*0.7100} 7.1500e-08 {vdd*0.7150} 7.2000e-08 {vdd*0.7200}
+ 7.2500e-08 {vdd*0.7250} 7.3000e-08 {vdd*0.7300} 7.3500e-08 {vdd*0.7350}
+ 7.4000e-08 {vdd*0.7400} 7.4500e-08 {vdd*0.7450} 7.5000e-08 {vdd*0.7500}
+ 7.5500e-08 {vdd*0.7550} 7.6000e-08 {vdd*0.7600} 7.6500e-08 {vdd*0.7650}
+ 7.7000e-08 {vdd*0.7700} 7.7500e-08 {vdd*0.7750} 7.8000e-08 {vdd*0.7800}
+ 7.8500e-08 {vdd*0.7850} 7.9000e-08 {vdd*0.7900} 7.9500e-08 {vdd*0.7950}
+ 8.0000e-08 {vdd*0.8000} 8.0500e-08 {vdd*0.8050} 8.1000e-08 {vdd*0.8100}
+ 8.1500e-08 {vdd*0.8150} 8.2000e-08 {vdd*0.8200} 8.2500e-08 {vdd*0.8250}
+ 8.3000e-08 {vdd*0.8300} 8.3500e-08 {vdd*0.8350} 8.4000e-08 {vdd*0.8400}
+ 8.4500e-08 {vdd*0.8450} 8.5000e-08 {vdd*0.8500} 8.5500e-08 {vdd*0.8550}
+ 8.6000e-08 {vdd*0.8600} 8.6500e-08 {vdd*0.8650} 8.7000e-08 {vdd*0.8700}
+ 8.7500e-08 {vdd*0.8750} 8.8000e-08 {vdd*0.8800} 8.8500e-08 {vdd*0.8850}
+ 8.9000e-08 {vdd*0.8900} 8.9500e-08 {vdd*0.8950} 9.0000e-08 {vdd*0.9000}
+ 9.0500e-08 {vdd*0.9050} 9.1000e-08 {vdd*0.9100} 9.1500e-08 {vdd*0.9150}
+ 9.2000e-08 {vdd*0.9200} 9.2500e-08 {vdd*0.9250} 9.3000e-08 {vdd*0.9300}
+ 9.3500e-08 {vdd*0.9350} 9.4000e-08 {vdd*0.9400} 9.4500e-08 {vdd*0.9450}
+ 9.5000e-08 {vdd*0.9500} 9.5500e-08 {vdd*0.9550} 9.6000e-08 {vdd*0.9600}
+ 9.6500e-08 {vdd*0.9650} 9.7000e-08 {vdd*0.9700} 9.7500e-08 {vdd*0.9750}
+ 9.8000e-08 {vdd*0.9800} 9.8500e-08 {vdd*0.9850} 9.9000e-08 {vdd*0.9900}
+ 9.9500e-08 {vdd*0.9950} 1.0000e-07 {vdd*1.0000})

* en from the logic after the supplies, 100 ohm source
Ven en_src 0 PWL(0 0 120n 0 120.1n {vdd})
Ren en_src en 100

* bias block with its external resistor, as in the lane
* Its FFE replicas read the three predriver outputs, and every sink takes its unit from it.
Xbias en rext bias vcas vcc vdd 0 enh c2c_vcas c2c_vclamp ffe_bias pdpre_p pdpre_n pdmain_p pdmain_n
+ pdpost_p pdpost_n bias
Rext rext 0 10k
Cext rext 0 2p

* duty code at zero offset
Vcode code 0 0

* clocks at CML data levels below vcc through 50 ohm, rising edges on multiples of 800 ps after t0
* Each source waits one period, less half its edge, so that the mid-points of
* all rising edges fall on the 800 ps grid.
Vck5gp cksrc5p vcc PULSE(-0.25 0 {t0+200p-20.83p} 41.67p 41.67p {100p-41.67p} 200p)
Vck5gn cksrc5n vcc PULSE(0 -0.25 {t0+200p-20.83p} 41.67p 41.67p {100p-41.67p} 200p)
Vck2g5p cksrc2p vcc PULSE(-0.25 0 {t0+400p-33.33p} 66.67p 66.67p {200p-66.67p} 400p)
Vck2g5n cksrc2n vcc PULSE(0 -0.25 {t0+400p-33.33p} 66.67p 66.67p {200p-66.67p} 400p)
Vck1g25p cksrc1p vcc PULSE(-0.25 0 {t0+800p-33.33p} 66.67p 66.67p {400p-66.67p} 800p)
Vck1g25n cksrc1n vcc PULSE(0 -0.25 {t0+800p-33.33p} 66.67p 66.67p {400p-66.67p} 800p)
Rck5gp cksrc5p ck5gp 50
Rck5gn cksrc5n ck5gn 50
Rck2g5p cksrc2p ck2g5p 50
Rck2g5n cksrc2n ck2g5n 50
Rck1g25p cksrc1p ck1g25p 50
Rck1g25n cksrc1n ck1g25n 50

Xclocks ck5gp ck5gn ck2g5p ck2g5n ck1g25p ck1g25n code code code code code code
+ clk5p clk5n clk2p clk2n clk1p clk1n bias vcc vdd 0 clocks

* wire to the duty detector, wire load estimate of 100 um each
* The detector's own input is not in this testbench.
Cw_det_p clk5p 0 15f
Cw_det_n clk5n 0 15f

* 1.25 Gb/s streams, serial PRBS7 bit 8k+j on stream j, changing 400 ps
* after each ck1g25 rise
Vs0p src0p vcc PWL(0 -0.25 2.750n -0.25 2.850n 0 3.550n 0 3.650n -0.25 4.350n -0.25
+ 4.450n 0 5.150n 0 5.250n -0.25 7.550n -0.25 7.650n 0 10.750n 0
+ 10.850n -0.25 12.350n -0.25 12.450n 0 13.150n 0 13.250n -0.25 15.550n -0.25
+ 15.650n 0) td={t0}
Vs0n src0n vcc PWL(0 0 2.750n 0 2.850n -0.25 3.550n -0.25 3.650n 0 4.350n 0
+ 4.450n -0.25 5.150n -0.25 5.250n 0 7.550n 0 7.650n -0.25 10.750n -0.25
+ 10.850n 0 12.350n 0 12.450n -0.25 13.150n -0.25 13.250n 0 15.550n 0
+ 15.650n -0.25) td={t0}
Vs1p src1p vcc PWL(0 -0.25 2.750n -0.25 2.850n 0 3.550n 0 3.650n -0.25 4.350n -0.25
+ 4.450n 0 5.950n 0 6.050n -0.25 7.550n -0.25 7.650n 0 9.950n 0
+ 10.050n -0.25 10.750n -0.25 10.850n 0 11.550n 0 11.650n -0.25 12.350n -0.25
+ 12.450n 0 13.150n 0 13.250n -0.25 14.750n -0.25 14.850n 0) td={t0}
Vs1n src1n vcc PWL(0 0 2.750n 0 2.850n -0.25 3.550n -0.25 3.650n 0 4.350n 0
+ 4.450n -0.25 5.950n -0.25 6.050n 0 7.550n 0 7.650n -0.25 9.950n -0.25
+ 10.050n 0 10.750n 0 10.850n -0.25 11.550n -0.25 11.650n 0 12.350n 0
+ 12.450n -0.25 13.150n -0.25 13.250n 0 14.750n 0 14.850n -0.25) td={t0}
Vs2p src2p vcc PWL(0 -0.25 1.950n -0.25 2.050n 0 5.950n 0 6.050n -0.25 6.750n -0.25
+ 6.850n 0 7.550n 0 7.650n -0.25 10.750n -0.25 10.850n 0 13.150n 0
+ 13.250n -0.25 15.550n -0.25 15.650n 0) td={t0}
Vs2n src2n vcc PWL(0 0 1.950n 0 2.050n -0.25 5.950n -0.25 6.050n 0 6.750n 0
+ 6.850n -0.25 7.550n -0.25 7.650n 0 10.750n 0 10.850n -0.25 13.150n -0.25
+ 13.250n 0 15.550n 0 15.650n -0.25) td={t0}
Vs3p src3p vcc PWL(0 -0.25 2.750n -0.25 2.850n 0 3.550n 0 3.650n -0.25 5.150n -0.25
+ 5.250n 0 5.950n 0 6.050n -0.25 7.550n -0.25 7.650n 0 9.150n 0
+ 9.250n -0.25 9.950n -0.25 10.050n 0 11.550n 0 11.650n -0.25 12.350n -0.25
+ 12.450n 0 13.150n 0 13.250n -0.25 13.950n -0.25 14.050n 0 15.550n 0
+ 15.650n -0.25) td={t0}
Vs3n src3n vcc PWL(0 0 2.750n 0 2.850n -0.25 3.550n -0.25 3.650n 0 5.150n 0
+ 5.250n -0.25 5.950n -0.25 6.050n 0 7.550n 0 7.650n -0.25 9.150n -0.25
+ 9.250n 0 9.950n 0 10.050n -0.25 11.550n -0.25 11.650n 0 12.350n 0
+ 12.450n -0.25 13.150n -0.25 13.250n 0 13.950n 0 14.050n -0.25 15.550n -0.25
+ 15.650n 0) td={t0}
Vs4p src4p vcc PWL(0 -0.25 1.150n -0.25 1.250n 0 2.750n 0 2.850n -0.25 3.550n -0.25
+ 3.650n 0 6.750n 0 6.850n -0.25 7.550n -0.25 7.650n 0 9.150n 0
+ 9.250n -0.25 11.550n -0.25 11.650n 0 13.150n 0 13.250n -0.25 13.950n -0.25
+ 14.050n 0 14.750n 0 14.850n -0.25) td={t0}
Vs4n src4n vcc PWL(0 0 1.150n 0 1.250n -0.25 2.750n -0.25 2.850n 0 3.550n 0
+ 3.650n -0.25 6.750n -0.25 6.850n 0 7.550n 0 7.650n -0.25 9.150n -0.25
+ 9.250n 0 11.550n 0 11.650n -0.25 13.150n -0.25 13.250n 0 13.950n 0
+ 14.050n -0.25 14.750n -0.25 14.850n 0) td={t0}
Vs5p src5p vcc PWL(0 -0.25 1.150n -0.25 1.250n 0 1.950n 0 2.050n -0.25 3.550n -0.25
+ 3.650n 0 4.350n 0 4.450n -0.25 5.150n -0.25 5.250n 0 7.550n 0
+ 7.650n -0.25 8.350n -0.25 8.450n 0 10.750n 0 10.850n -0.25 12.350n -0.25
+ 12.450n 0 13.950n 0 14.050n -0.25 15.550n -0.25 15.650n 0) td={t0}
Vs5n src5n vcc PWL(0 0 1.150n 0 1.250n -0.25 1.950n -0.25 2.050n 0 3.550n 0
+ 3.650n -0.25 4.350n -0.25 4.450n 0 5.150n 0 5.250n -0.25 7.550n -0.25
+ 7.650n 0 8.350n 0 8.450n -0.25 10.750n -0.25 10.850n 0 12.350n 0
+ 12.450n -0.25 13.950n -0.25 14.050n 0 15.550n 0 15.650n -0.25) td={t0}
Vs6p src6p vcc PWL(0 0 1.150n 0 1.250n -0.25 2.750n -0.25 2.850n 0 3.550n 0
+ 3.650n -0.25 4.350n -0.25 4.450n 0 5.150n 0 5.250n -0.25 5.950n -0.25
+ 6.050n 0 6.750n 0 6.850n -0.25 7.550n -0.25 7.650n 0 13.150n 0
+ 13.250n -0.25) td={t0}
Vs6n src6n vcc PWL(0 -0.25 1.150n -0.25 1.250n 0 2.750n 0 2.850n -0.25 3.550n -0.25
+ 3.650n 0 4.350n 0 4.450n -0.25 5.150n -0.25 5.250n 0 5.950n 0
+ 6.050n -0.25 6.750n -0.25 6.850n 0 7.550n 0 7.650n -0.25 13.150n -0.25
+ 13.250n 0) td={t0}
Vs7p src7p vcc PWL(0 -0.25 5.150n -0.25 5.250n 0 5.950n 0 6.050n -0.25 9.950n -0.25
+ 10.050n 0 11.550n 0 11.650n -0.25 14.750n -0.25 14.850n 0 15.550n 0
+ 15.650n -0.25) td={t0}
Vs7n src7n vcc PWL(0 0 5.150n 0 5.250n -0.25 5.950n -0.25 6.050n 0 9.950n 0
+ 10.050n -0.25 11.550n -0.25 11.650n 0 14.750n 0 14.850n -0.25 15.550n -0.25
+ 15.650n 0) td={t0}

* stream source impedance, a cmos2cml collector load per side
XRs0p src0p s0p 0 rppd w=1u l=3u b=0
XRs0n src0n s0n 0 rppd w=1u l=3u b=0
XRs1p src1p s1p 0 rppd w=1u l=3u b=0
XRs1n src1n s1n 0 rppd w=1u l=3u b=0
XRs2p src2p s2p 0 rppd w=1u l=3u b=0
XRs2n src2n s2n 0 rppd w=1u l=3u b=0
XRs3p src3p s3p 0 rppd w=1u l=3u b=0
XRs3n src3n s3n 0 rppd w=1u l=3u b=0
XRs4p src4p s4p 0 rppd w=1u l=3u b=0
XRs4n src4n s4n 0 rppd w=1u l=3u b=0
XRs5p src5p s5p 0 rppd w=1u l=3u b=0
XRs5n src5n s5n 0 rppd w=1u l=3u b=0
XRs6p src6p s6p 0 rppd w=1u l=3u b=0
XRs6n src6n s6n 0 rppd w=1u l=3u b=0
XRs7p src7p s7p 0 rppd w=1u l=3u b=0
XRs7n src7n s7n 0 rppd w=1u l=3u b=0

* converter to 8:4 wires, wire load estimate of 100 um each
Cw_s0p s0p 0 15f
Cw_s0n s0n 0 15f
Cw_s1p s1p 0 15f
Cw_s1n s1n 0 15f
Cw_s2p s2p 0 15f
Cw_s2n s2n 0 15f
Cw_s3p s3p 0 15f
Cw_s3n s3n 0 15f
Cw_s4p s4p 0 15f
Cw_s4n s4n 0 15f
Cw_s5p s5p 0 15f
Cw_s5n s5n 0 15f
Cw_s6p s6p 0 15f
Cw_s6n s6n 0 15f
Cw_s7p s7p 0 15f
Cw_s7n s7n 0 15f

* serialiser
Xser8to4 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ clk1p clk1n f0p f0n f1p f1n f2p f2n f3p f3n bias vcc 0 ser8to4
Xser4to2 f0p f0n f1p f1n f2p f2n f3p f3n clk2p clk2n evenp evenn oddp oddn bias vcc 0 ser4to2
Xfinal evenp evenn oddp oddn clk5p clk5n prep pren mainp mainn postp postn bias ffe_bias vcc 0 final_stage

* predriver loads, outputs with a wire load estimate of 130 um each
Xpd_pre prep pren pdpre_p pdpre_n bias vcc 0 predriver
Xpd_main mainp mainn pdmain_p pdmain_n bias vcc 0 predriver
Xpd_post postp postn pdpost_p pdpost_n bias vcc 0 predriver
Cpd1 pdpre_p 0 20f
Cpd2 pdpre_n 0 20f
Cpd3 pdmain_p 0 20f
Cpd4 pdmain_n 0 20f
Cpd5 pdpost_p 0 20f
Cpd6 pdpost_n 0 20f

* latch seeds, as in the lane
* Bench currents pull one output of each holding latch low through the power-up only, so
* that no latch is still balanced when the clocks start.
Iseed_xser8to4_c0p xser8to4.c0p 0 PWL(0 0 100n 20u 850n 20u 860n 0)
Iseed_xser8to4_c1p xser8to4.c1p 0 PWL(0 0 100n 20u 850n 20u 860n 0)
Iseed_xser8to4_c2p xser8to4.c2p 0 PWL(0 0 100n 20u 850n 20u 860n 0)
Iseed_xser8to4_c3p xser8to4.c3p 0 PWL(0 0 100n 20u 850n 20u 860n 0)
Iseed_xser4to2_aep xser4to2.aep 0 PWL(0 0 100n 20u 850n 20u 860n 0)
Iseed_xser4to2_bep xser4to2.bep 0 PWL(0 0 100n 20u 850n 20u 860n 0)
Iseed_xser4to2_aop xser4to2.aop 0 PWL(0 0 100n 20u 850n 20u 860n 0)
Iseed_xser4to2_bop xser4to2.bop 0 PWL(0 0 100n 20u 850n 20u 860n 0)
Iseed_xfinal_e1p xfinal.e1p 0 PWL(0 0 100n 20u 850n 20u 860n 0)
Iseed_xfinal_e3p xfinal.e3p 0 PWL(0 0 100n 20u 850n 20u 860n 0)
Iseed_xfinal_o1p xfinal.o1p 0 PWL(0 0 100n 20u 850n 20u 860n 0)
Iseed_xfinal_o3p xfinal.o3p 0 PWL(0 0 100n 20u 850n 20u 860n 0)

* time step corners, as in the lane
* Corners closing in on t0 shrink the step before the clocks start, and corners every 2 ps
* from t0 hold the data span's step to 2 ps while the power-up runs at up to 2 ns.
Vlanding landing 0 PWL(0 0 {t0-200n} 1 {t0-50n} 0 {t0-12n} 1 {t0-3n} 0 {t0-1n} 1 {t0-0.3n} 0)
Rlanding landing 0 1k
Vgrid grid 0 PULSE(0 1 {t0} 2p 2p 0 4p)
Rgrid grid 0 1k

* trtol=1 is held through the clock start, as in the lane. Set from zero, it met 'Timestep
* too small' in the bias block's replica at the ramp's end at typ, so it is set at 880 ns.
* Saving starts at 850 ns, so that the run up to the stop also leaves data.
.options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5
.control
stop when time > 880n
tran 1p 918n 850n 2n uic
delete all
option trtol=1
resume
let span_ns = 18
let data_start_ns = 900
print span_ns data_start_ns
wrdata serialiser_tran.txt v(mainp)-v(mainn) v(prep)-v(pren) v(postp)-v(postn)

* boundary nets: streams, ck1g25, 8:4 outputs, ck2g5, 4:2 outputs, ck5g
wrdata serialiser_nets.txt v(s0p)-v(s0n) v(s1p)-v(s1n) v(s2p)-v(s2n) v(s3p)-v(s3n) v(s4p)-v(s4n) v(s5p)-v(s5n) v(s6p)-v(s6n) v(s7p)-v(s7n) v(clk1p)-v(clk1n) v(f0p)-v(f0n) v(f1p)-v(f1n) v(f2p)-v(f2n) v(f3p)-v(f3n) v(clk2p)-v(clk2n) v(evenp)-v(evenn) v(oddp)-v(oddn) v(clk5p)-v(clk5n)
.endc

.end
