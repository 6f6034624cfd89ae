* sel_tb: selector, selector_main and latch_cml at one corner
* written by benches/blocks/sel_tb.py, 64 symbols a selector
.include corner.spice
.include ../../circuits/selector.spice
.include ../../circuits/selector_main.spice
.include ../../circuits/latch_cml.spice
.include ../../circuits/clock_buffer.spice
.include ../../circuits/tap_output.spice
.include ../../circuits/output_network.spice

* supplies, one a block for its current
vvcc vcc 0 {vcc}
vvccs vccs 0 {vcc}
vvccm vccm 0 {vcc}
vvccl vccl 0 {vcc}
vvccc vccc 0 {vcc}

* tail bias
ibias vcc vbt dc 100u
rbias vcc vbt 10meg
xmbias vbt vbt 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Newton starts vbt near its value (0.80 to 0.95 V over the corners). From zero, with every tail
* off, no operating point was found at fast process, 110 C and vcc 2.625 V.
.nodeset v(vbt)=0.85

* 4 GHz phases, rising ck0p at the start of window 0
vcck0p ck0ps 0 pwl(0.00p {vcc-0.2} 112.50p {vcc-0.2} 137.50p {vcc-0.4} 237.50p {vcc-0.4} 262.50p {vcc} 362.50p {vcc} 387.50p {vcc-0.4} 487.50p {vcc-0.4} 512.50p {vcc} 612.50p {vcc} 637.50p {vcc-0.4} 737.50p {vcc-0.4} 762.50p {vcc} 862.50p {vcc} 887.50p {vcc-0.4} 987.50p {vcc-0.4} 1012.50p {vcc} 1112.50p {vcc} 1137.50p {vcc-0.4} 1237.50p {vcc-0.4} 1262.50p {vcc} 1362.50p {vcc} 1387.50p {vcc-0.4} 1487.50p {vcc-0.4} 1512.50p {vcc} 1612.50p {vcc} 1637.50p {vcc-0.4} 1737.50p {vcc-0.4} 1762.50p {vcc} 1862.50p {vcc} 1887.50p {vcc-0.4} 1987.50p {vcc-0.4} 2012.50p {vcc} 2112.50p {vcc} 2137.50p {vcc-0.4} 2237.50p {vcc-0.4} 2262.50p {vcc} 2362.50p {vcc} 2387.50p {vcc-0.4} 2487.50p {vcc-0.4} 2512.50p {vcc} 2612.50p {vcc} 2637.50p {vcc-0.4} 2737.50p {vcc-0.4} 2762.50p {vcc} 2862.50p {vcc} 2887.50p {vcc-0.4} 2987.50p {vcc-0.4} 3012.50p {vcc} 3112.50p {vcc} 3137.50p {vcc-0.4} 3237.50p {vcc-0.4} 3262.50p {vcc} 3362.50p {vcc} 3387.50p {vcc-0.4} 3487.50p {vcc-0.4} 3512.50p {vcc} 3612.50p {vcc} 3637.50p {vcc-0.4} 3737.50p {vcc-0.4} 3762.50p {vcc} 3862.50p {vcc} 3887.50p {vcc-0.4} 3987.50p {vcc-0.4} 4012.50p {vcc} 4112.50p {vcc} 4137.50p {vcc-0.4} 4237.50p {vcc-0.4} 4262.50p {vcc} 4362.50p {vcc} 4387.50p {vcc-0.4} 4487.50p {vcc-0.4} 4512.50p {vcc} 4612.50p {vcc} 4637.50p {vcc-0.4} 4737.50p {vcc-0.4} 4762.50p {vcc} 4862.50p {vcc} 4887.50p {vcc-0.4} 4987.50p {vcc-0.4} 5012.50p {vcc} 5112.50p {vcc} 5137.50p {vcc-0.4} 5237.50p {vcc-0.4} 5262.50p {vcc} 5362.50p {vcc} 5387.50p {vcc-0.4} 5487.50p {vcc-0.4} 5512.50p {vcc} 5612.50p {vcc} 5637.50p {vcc-0.4} 5737.50p {vcc-0.4} 5762.50p {vcc} 5862.50p {vcc} 5887.50p {vcc-0.4} 5987.50p {vcc-0.4} 6012.50p {vcc} 6112.50p {vcc} 6137.50p {vcc-0.4} 6237.50p {vcc-0.4} 6262.50p {vcc} 6362.50p {vcc} 6387.50p {vcc-0.4})
rcck0p ck0ps ck0p 50
vcck0n ck0ns 0 pwl(0.00p {vcc-0.2} 112.50p {vcc-0.2} 137.50p {vcc} 237.50p {vcc} 262.50p {vcc-0.4} 362.50p {vcc-0.4} 387.50p {vcc} 487.50p {vcc} 512.50p {vcc-0.4} 612.50p {vcc-0.4} 637.50p {vcc} 737.50p {vcc} 762.50p {vcc-0.4} 862.50p {vcc-0.4} 887.50p {vcc} 987.50p {vcc} 1012.50p {vcc-0.4} 1112.50p {vcc-0.4} 1137.50p {vcc} 1237.50p {vcc} 1262.50p {vcc-0.4} 1362.50p {vcc-0.4} 1387.50p {vcc} 1487.50p {vcc} 1512.50p {vcc-0.4} 1612.50p {vcc-0.4} 1637.50p {vcc} 1737.50p {vcc} 1762.50p {vcc-0.4} 1862.50p {vcc-0.4} 1887.50p {vcc} 1987.50p {vcc} 2012.50p {vcc-0.4} 2112.50p {vcc-0.4} 2137.50p {vcc} 2237.50p {vcc} 2262.50p {vcc-0.4} 2362.50p {vcc-0.4} 2387.50p {vcc} 2487.50p {vcc} 2512.50p {vcc-0.4} 2612.50p {vcc-0.4} 2637.50p {vcc} 2737.50p {vcc} 2762.50p {vcc-0.4} 2862.50p {vcc-0.4} 2887.50p {vcc} 2987.50p {vcc} 3012.50p {vcc-0.4} 3112.50p {vcc-0.4} 3137.50p {vcc} 3237.50p {vcc} 3262.50p {vcc-0.4} 3362.50p {vcc-0.4} 3387.50p {vcc} 3487.50p {vcc} 3512.50p {vcc-0.4} 3612.50p {vcc-0.4} 3637.50p {vcc} 3737.50p {vcc} 3762.50p {vcc-0.4} 3862.50p {vcc-0.4} 3887.50p {vcc} 3987.50p {vcc} 4012.50p {vcc-0.4} 4112.50p {vcc-0.4} 4137.50p {vcc} 4237.50p {vcc} 4262.50p {vcc-0.4} 4362.50p {vcc-0.4} 4387.50p {vcc} 4487.50p {vcc} 4512.50p {vcc-0.4} 4612.50p {vcc-0.4} 4637.50p {vcc} 4737.50p {vcc} 4762.50p {vcc-0.4} 4862.50p {vcc-0.4} 4887.50p {vcc} 4987.50p {vcc} 5012.50p {vcc-0.4} 5112.50p {vcc-0.4} 5137.50p {vcc} 5237.50p {vcc} 5262.50p {vcc-0.4} 5362.50p {vcc-0.4} 5387.50p {vcc} 5487.50p {vcc} 5512.50p {vcc-0.4} 5612.50p {vcc-0.4} 5637.50p {vcc} 5737.50p {vcc} 5762.50p {vcc-0.4} 5862.50p {vcc-0.4} 5887.50p {vcc} 5987.50p {vcc} 6012.50p {vcc-0.4} 6112.50p {vcc-0.4} 6137.50p {vcc} 6237.50p {vcc} 6262.50p {vcc-0.4} 6362.50p {vcc-0.4} 6387.50p {vcc})
rcck0n ck0ns ck0n 50
vcck90p ck90ps 0 pwl(0.00p {vcc-0.2} 175.00p {vcc-0.2} 200.00p {vcc-0.4} 300.00p {vcc-0.4} 325.00p {vcc} 425.00p {vcc} 450.00p {vcc-0.4} 550.00p {vcc-0.4} 575.00p {vcc} 675.00p {vcc} 700.00p {vcc-0.4} 800.00p {vcc-0.4} 825.00p {vcc} 925.00p {vcc} 950.00p {vcc-0.4} 1050.00p {vcc-0.4} 1075.00p {vcc} 1175.00p {vcc} 1200.00p {vcc-0.4} 1300.00p {vcc-0.4} 1325.00p {vcc} 1425.00p {vcc} 1450.00p {vcc-0.4} 1550.00p {vcc-0.4} 1575.00p {vcc} 1675.00p {vcc} 1700.00p {vcc-0.4} 1800.00p {vcc-0.4} 1825.00p {vcc} 1925.00p {vcc} 1950.00p {vcc-0.4} 2050.00p {vcc-0.4} 2075.00p {vcc} 2175.00p {vcc} 2200.00p {vcc-0.4} 2300.00p {vcc-0.4} 2325.00p {vcc} 2425.00p {vcc} 2450.00p {vcc-0.4} 2550.00p {vcc-0.4} 2575.00p {vcc} 2675.00p {vcc} 2700.00p {vcc-0.4} 2800.00p {vcc-0.4} 2825.00p {vcc} 2925.00p {vcc} 2950.00p {vcc-0.4} 3050.00p {vcc-0.4} 3075.00p {vcc} 3175.00p {vcc} 3200.00p {vcc-0.4} 3300.00p {vcc-0.4} 3325.00p {vcc} 3425.00p {vcc} 3450.00p {vcc-0.4} 3550.00p {vcc-0.4} 3575.00p {vcc} 3675.00p {vcc} 3700.00p {vcc-0.4} 3800.00p {vcc-0.4} 3825.00p {vcc} 3925.00p {vcc} 3950.00p {vcc-0.4} 4050.00p {vcc-0.4} 4075.00p {vcc} 4175.00p {vcc} 4200.00p {vcc-0.4} 4300.00p {vcc-0.4} 4325.00p {vcc} 4425.00p {vcc} 4450.00p {vcc-0.4} 4550.00p {vcc-0.4} 4575.00p {vcc} 4675.00p {vcc} 4700.00p {vcc-0.4} 4800.00p {vcc-0.4} 4825.00p {vcc} 4925.00p {vcc} 4950.00p {vcc-0.4} 5050.00p {vcc-0.4} 5075.00p {vcc} 5175.00p {vcc} 5200.00p {vcc-0.4} 5300.00p {vcc-0.4} 5325.00p {vcc} 5425.00p {vcc} 5450.00p {vcc-0.4} 5550.00p {vcc-0.4} 5575.00p {vcc} 5675.00p {vcc} 5700.00p {vcc-0.4} 5800.00p {vcc-0.4} 5825.00p {vcc} 5925.00p {vcc} 5950.00p {vcc-0.4} 6050.00p {vcc-0.4} 6075.00p {vcc} 6175.00p {vcc} 6200.00p {vcc-0.4} 6300.00p {vcc-0.4} 6325.00p {vcc} 6425.00p {vcc} 6450.00p {vcc-0.4})
rcck90p ck90ps ck90p 50
vcck90n ck90ns 0 pwl(0.00p {vcc-0.2} 175.00p {vcc-0.2} 200.00p {vcc} 300.00p {vcc} 325.00p {vcc-0.4} 425.00p {vcc-0.4} 450.00p {vcc} 550.00p {vcc} 575.00p {vcc-0.4} 675.00p {vcc-0.4} 700.00p {vcc} 800.00p {vcc} 825.00p {vcc-0.4} 925.00p {vcc-0.4} 950.00p {vcc} 1050.00p {vcc} 1075.00p {vcc-0.4} 1175.00p {vcc-0.4} 1200.00p {vcc} 1300.00p {vcc} 1325.00p {vcc-0.4} 1425.00p {vcc-0.4} 1450.00p {vcc} 1550.00p {vcc} 1575.00p {vcc-0.4} 1675.00p {vcc-0.4} 1700.00p {vcc} 1800.00p {vcc} 1825.00p {vcc-0.4} 1925.00p {vcc-0.4} 1950.00p {vcc} 2050.00p {vcc} 2075.00p {vcc-0.4} 2175.00p {vcc-0.4} 2200.00p {vcc} 2300.00p {vcc} 2325.00p {vcc-0.4} 2425.00p {vcc-0.4} 2450.00p {vcc} 2550.00p {vcc} 2575.00p {vcc-0.4} 2675.00p {vcc-0.4} 2700.00p {vcc} 2800.00p {vcc} 2825.00p {vcc-0.4} 2925.00p {vcc-0.4} 2950.00p {vcc} 3050.00p {vcc} 3075.00p {vcc-0.4} 3175.00p {vcc-0.4} 3200.00p {vcc} 3300.00p {vcc} 3325.00p {vcc-0.4} 3425.00p {vcc-0.4} 3450.00p {vcc} 3550.00p {vcc} 3575.00p {vcc-0.4} 3675.00p {vcc-0.4} 3700.00p {vcc} 3800.00p {vcc} 3825.00p {vcc-0.4} 3925.00p {vcc-0.4} 3950.00p {vcc} 4050.00p {vcc} 4075.00p {vcc-0.4} 4175.00p {vcc-0.4} 4200.00p {vcc} 4300.00p {vcc} 4325.00p {vcc-0.4} 4425.00p {vcc-0.4} 4450.00p {vcc} 4550.00p {vcc} 4575.00p {vcc-0.4} 4675.00p {vcc-0.4} 4700.00p {vcc} 4800.00p {vcc} 4825.00p {vcc-0.4} 4925.00p {vcc-0.4} 4950.00p {vcc} 5050.00p {vcc} 5075.00p {vcc-0.4} 5175.00p {vcc-0.4} 5200.00p {vcc} 5300.00p {vcc} 5325.00p {vcc-0.4} 5425.00p {vcc-0.4} 5450.00p {vcc} 5550.00p {vcc} 5575.00p {vcc-0.4} 5675.00p {vcc-0.4} 5700.00p {vcc} 5800.00p {vcc} 5825.00p {vcc-0.4} 5925.00p {vcc-0.4} 5950.00p {vcc} 6050.00p {vcc} 6075.00p {vcc-0.4} 6175.00p {vcc-0.4} 6200.00p {vcc} 6300.00p {vcc} 6325.00p {vcc-0.4} 6425.00p {vcc-0.4} 6450.00p {vcc})
rcck90n ck90ns ck90n 50

* 1 GHz clock from the level shifter, rising 200 ps after ck0p
vc1gp c1gps 0 pwl(0.00p {vcc-0.3} 435.00p {vcc-0.3} 465.00p {vcc} 935.00p {vcc} 965.00p {vcc-0.3} 1435.00p {vcc-0.3} 1465.00p {vcc} 1935.00p {vcc} 1965.00p {vcc-0.3} 2435.00p {vcc-0.3} 2465.00p {vcc} 2935.00p {vcc} 2965.00p {vcc-0.3} 3435.00p {vcc-0.3} 3465.00p {vcc} 3935.00p {vcc} 3965.00p {vcc-0.3} 4435.00p {vcc-0.3} 4465.00p {vcc} 4935.00p {vcc} 4965.00p {vcc-0.3} 5435.00p {vcc-0.3} 5465.00p {vcc} 5935.00p {vcc} 5965.00p {vcc-0.3} 6435.00p {vcc-0.3} 6465.00p {vcc})
rc1gp c1gps c1gp 150
vc1gn c1gns 0 pwl(0.00p {vcc} 435.00p {vcc} 465.00p {vcc-0.3} 935.00p {vcc-0.3} 965.00p {vcc} 1435.00p {vcc} 1465.00p {vcc-0.3} 1935.00p {vcc-0.3} 1965.00p {vcc} 2435.00p {vcc} 2465.00p {vcc-0.3} 2935.00p {vcc-0.3} 2965.00p {vcc} 3435.00p {vcc} 3465.00p {vcc-0.3} 3935.00p {vcc-0.3} 3965.00p {vcc} 4435.00p {vcc} 4465.00p {vcc-0.3} 4935.00p {vcc-0.3} 4965.00p {vcc} 5435.00p {vcc} 5465.00p {vcc-0.3} 5935.00p {vcc-0.3} 5965.00p {vcc} 6435.00p {vcc} 6465.00p {vcc-0.3})
rc1gn c1gns c1gn 150

* window clocks of the side taps and the latches
xclock vccc 0 vbt ck0p ck0n ck90p ck90n c1gp c1gn w0 w1 w2 w3 kp0 kn0 kp90 kn90 f1p0 f1n0 f2p0 f2n0 f1p1 f1n1 f2p1 f2n1 f1p2 f1n2 f2p2 f2n2 f1p3 f1n3 f2p3 f2n3 wl0 wl1 wl2 wl3 clock_buffer

* the other seven side selectors and six latches, with static data, as window loads
vhigh high 0 {vcc}
vlow low 0 {vcc-0.3}
rhigh high highs 150
rlow low lows 150
xls0 vcc 0 vbt highs lows highs lows highs lows highs lows w0 w1 w2 w3 dsp0 dsn0 selector
xls1 vcc 0 vbt highs lows highs lows highs lows highs lows w0 w1 w2 w3 dsp1 dsn1 selector
xls2 vcc 0 vbt highs lows highs lows highs lows highs lows w0 w1 w2 w3 dsp2 dsn2 selector
xls3 vcc 0 vbt highs lows highs lows highs lows highs lows w0 w1 w2 w3 dsp3 dsn3 selector
xls4 vcc 0 vbt highs lows highs lows highs lows highs lows w0 w1 w2 w3 dsp4 dsn4 selector
xls5 vcc 0 vbt highs lows highs lows highs lows highs lows w0 w1 w2 w3 dsp5 dsn5 selector
xls6 vcc 0 vbt highs lows highs lows highs lows highs lows w0 w1 w2 w3 dsp6 dsn6 selector
xll0 vcc 0 vbt highs lows wl3 wl0 wl1 wl2 dlp0 dln0 latch_cml
xll1 vcc 0 vbt highs lows wl3 wl0 wl1 wl2 dlp1 dln1 latch_cml
xll2 vcc 0 vbt highs lows wl0 wl1 wl2 wl3 dlp2 dln2 latch_cml
xll3 vcc 0 vbt highs lows wl0 wl1 wl2 wl3 dlp3 dln3 latch_cml
xll4 vcc 0 vbt highs lows wl1 wl2 wl3 wl0 dlp4 dln4 latch_cml
xll5 vcc 0 vbt highs lows wl1 wl2 wl3 wl0 dlp5 dln5 latch_cml

* blocks
xsel vccs 0 vbt s0p s0n s1p s1n s2p s2n s3p s3n w0 w1 w2 w3 sop son selector
xmain vccm 0 vbt ck0p ck0n ck90p ck90n m0p m0n m1p m1n m2p m2n m3p m3n l0p l0n l1p l1n l2p l2n l3p l3n mop mon lop lon selector_main
xlatch vccl 0 vbt dp dn wl2 wl3 wl0 wl1 qp qn latch_cml
xweak vccl 0 vbt ep en wl2 wl3 wl0 wl1 rp rn latch_cml

* taps: the main tap, and c(-1) for the side selector with its lsb pair held
* Each tap has its own pads and the channel's 100 ohm differential impedance. Without it
* the main tap swung 0.8 V a side and its output devices saturated.
vphs phs 0 {vcc-0.45}
vpls pls 0 {vcc-0.75}
xtapm vcc 0 mop mon lop lon tapmp tapmn tapmm tapml tap_output nx=4
xtapmpads vcc 0 tapmp tapmn output_network
rtapmfar tapmp tapmn 100
itapmm tapmm 0 dc 10.67m
itapml tapml 0 dc 5.33m
ctapmm tapmm 0 100f
ctapml tapml 0 100f
xtaps vcc 0 sop son phs pls tapsp tapsn tapsm tapsl tap_output nx=2
xtapspads vcc 0 tapsp tapsn output_network
rtapsfar tapsp tapsn 100
itapsm tapsm 0 dc 3.63m
itapsl tapsl 0 dc 1.81m
ctapsm tapsm 0 100f
ctapsl tapsl 0 100f

* latch outputs each drive two selector inputs
xlq1 vcc 0 qp qn tb_input
xlq2 vcc 0 qp qn tb_input_msb
xlr1 vcc 0 rp rn tb_input
xlr2 vcc 0 rp rn tb_input_msb

* data
vds0p s0ps 0 pwl(0.00p {vcc} 978.50p {vcc} 998.50p {vcc-0.3} 1228.50p {vcc-0.3} 1248.50p {vcc} 1478.50p {vcc} 1498.50p {vcc-0.3} 2478.50p {vcc-0.3} 2498.50p {vcc} 2728.50p {vcc} 2748.50p {vcc-0.3} 3228.50p {vcc-0.3} 3248.50p {vcc} 3728.50p {vcc} 3748.50p {vcc-0.3} 3978.50p {vcc-0.3} 3998.50p {vcc} 4228.50p {vcc} 4248.50p {vcc-0.3} 4728.50p {vcc-0.3} 4748.50p {vcc} 4978.50p {vcc} 4998.50p {vcc-0.3} 5478.50p {vcc-0.3} 5498.50p {vcc} 5978.50p {vcc} 5998.50p {vcc-0.3} 6500.00p {vcc-0.3})
vds0n s0ns 0 pwl(0.00p {vcc-0.3} 978.50p {vcc-0.3} 998.50p {vcc} 1228.50p {vcc} 1248.50p {vcc-0.3} 1478.50p {vcc-0.3} 1498.50p {vcc} 2478.50p {vcc} 2498.50p {vcc-0.3} 2728.50p {vcc-0.3} 2748.50p {vcc} 3228.50p {vcc} 3248.50p {vcc-0.3} 3728.50p {vcc-0.3} 3748.50p {vcc} 3978.50p {vcc} 3998.50p {vcc-0.3} 4228.50p {vcc-0.3} 4248.50p {vcc} 4728.50p {vcc} 4748.50p {vcc-0.3} 4978.50p {vcc-0.3} 4998.50p {vcc} 5478.50p {vcc} 5498.50p {vcc-0.3} 5978.50p {vcc-0.3} 5998.50p {vcc} 6500.00p {vcc})
rds0p s0ps s0p 150
rds0n s0ns s0n 150
cds0p s0p 0 30f
cds0n s0n 0 30f
vds1p s1ps 0 pwl(0.00p {vcc} 1291.00p {vcc} 1311.00p {vcc-0.3} 1541.00p {vcc-0.3} 1561.00p {vcc} 2041.00p {vcc} 2061.00p {vcc-0.3} 3291.00p {vcc-0.3} 3311.00p {vcc} 3791.00p {vcc} 3811.00p {vcc-0.3} 4291.00p {vcc-0.3} 4311.00p {vcc} 4541.00p {vcc} 4561.00p {vcc-0.3} 4791.00p {vcc-0.3} 4811.00p {vcc} 5541.00p {vcc} 5561.00p {vcc-0.3} 5791.00p {vcc-0.3} 5811.00p {vcc} 6500.00p {vcc})
vds1n s1ns 0 pwl(0.00p {vcc-0.3} 1291.00p {vcc-0.3} 1311.00p {vcc} 1541.00p {vcc} 1561.00p {vcc-0.3} 2041.00p {vcc-0.3} 2061.00p {vcc} 3291.00p {vcc} 3311.00p {vcc-0.3} 3791.00p {vcc-0.3} 3811.00p {vcc} 4291.00p {vcc} 4311.00p {vcc-0.3} 4541.00p {vcc-0.3} 4561.00p {vcc} 4791.00p {vcc} 4811.00p {vcc-0.3} 5541.00p {vcc-0.3} 5561.00p {vcc} 5791.00p {vcc} 5811.00p {vcc-0.3} 6500.00p {vcc-0.3})
rds1p s1ps s1p 150
rds1n s1ns s1n 150
cds1p s1p 0 30f
cds1n s1n 0 30f
vds2p s2ps 0 pwl(0.00p {vcc-0.3} 603.50p {vcc-0.3} 623.50p {vcc} 853.50p {vcc} 873.50p {vcc-0.3} 1103.50p {vcc-0.3} 1123.50p {vcc} 1353.50p {vcc} 1373.50p {vcc-0.3} 1603.50p {vcc-0.3} 1623.50p {vcc} 2853.50p {vcc} 2873.50p {vcc-0.3} 3353.50p {vcc-0.3} 3373.50p {vcc} 3853.50p {vcc} 3873.50p {vcc-0.3} 4853.50p {vcc-0.3} 4873.50p {vcc} 5103.50p {vcc} 5123.50p {vcc-0.3} 6500.00p {vcc-0.3})
vds2n s2ns 0 pwl(0.00p {vcc} 603.50p {vcc} 623.50p {vcc-0.3} 853.50p {vcc-0.3} 873.50p {vcc} 1103.50p {vcc} 1123.50p {vcc-0.3} 1353.50p {vcc-0.3} 1373.50p {vcc} 1603.50p {vcc} 1623.50p {vcc-0.3} 2853.50p {vcc-0.3} 2873.50p {vcc} 3353.50p {vcc} 3373.50p {vcc-0.3} 3853.50p {vcc-0.3} 3873.50p {vcc} 4853.50p {vcc} 4873.50p {vcc-0.3} 5103.50p {vcc-0.3} 5123.50p {vcc} 6500.00p {vcc})
rds2p s2ps s2p 150
rds2n s2ns s2n 150
cds2p s2p 0 30f
cds2n s2n 0 30f
vds3p s3ps 0 pwl(0.00p {vcc} 666.00p {vcc} 686.00p {vcc-0.3} 1416.00p {vcc-0.3} 1436.00p {vcc} 2416.00p {vcc} 2436.00p {vcc-0.3} 2916.00p {vcc-0.3} 2936.00p {vcc} 3166.00p {vcc} 3186.00p {vcc-0.3} 3666.00p {vcc-0.3} 3686.00p {vcc} 4166.00p {vcc} 4186.00p {vcc-0.3} 4416.00p {vcc-0.3} 4436.00p {vcc} 4916.00p {vcc} 4936.00p {vcc-0.3} 5416.00p {vcc-0.3} 5436.00p {vcc} 6166.00p {vcc} 6186.00p {vcc-0.3} 6500.00p {vcc-0.3})
vds3n s3ns 0 pwl(0.00p {vcc-0.3} 666.00p {vcc-0.3} 686.00p {vcc} 1416.00p {vcc} 1436.00p {vcc-0.3} 2416.00p {vcc-0.3} 2436.00p {vcc} 2916.00p {vcc} 2936.00p {vcc-0.3} 3166.00p {vcc-0.3} 3186.00p {vcc} 3666.00p {vcc} 3686.00p {vcc-0.3} 4166.00p {vcc-0.3} 4186.00p {vcc} 4416.00p {vcc} 4436.00p {vcc-0.3} 4916.00p {vcc-0.3} 4936.00p {vcc} 5416.00p {vcc} 5436.00p {vcc-0.3} 6166.00p {vcc-0.3} 6186.00p {vcc} 6500.00p {vcc})
rds3p s3ps s3p 150
rds3n s3ns s3n 150
cds3p s3p 0 30f
cds3n s3n 0 30f
vdm0p m0ps 0 pwl(0.00p {vcc} 978.50p {vcc} 998.50p {vcc-0.3} 1478.50p {vcc-0.3} 1498.50p {vcc} 1978.50p {vcc} 1998.50p {vcc-0.3} 2478.50p {vcc-0.3} 2498.50p {vcc} 2728.50p {vcc} 2748.50p {vcc-0.3} 2978.50p {vcc-0.3} 2998.50p {vcc} 3228.50p {vcc} 3248.50p {vcc-0.3} 3978.50p {vcc-0.3} 3998.50p {vcc} 5728.50p {vcc} 5748.50p {vcc-0.3} 6500.00p {vcc-0.3})
vdm0n m0ns 0 pwl(0.00p {vcc-0.3} 978.50p {vcc-0.3} 998.50p {vcc} 1478.50p {vcc} 1498.50p {vcc-0.3} 1978.50p {vcc-0.3} 1998.50p {vcc} 2478.50p {vcc} 2498.50p {vcc-0.3} 2728.50p {vcc-0.3} 2748.50p {vcc} 2978.50p {vcc} 2998.50p {vcc-0.3} 3228.50p {vcc-0.3} 3248.50p {vcc} 3978.50p {vcc} 3998.50p {vcc-0.3} 5728.50p {vcc-0.3} 5748.50p {vcc} 6500.00p {vcc})
rdm0p m0ps m0p 150
rdm0n m0ns m0n 150
cdm0p m0p 0 30f
cdm0n m0n 0 30f
vdm1p m1ps 0 pwl(0.00p {vcc-0.3} 791.00p {vcc-0.3} 811.00p {vcc} 1291.00p {vcc} 1311.00p {vcc-0.3} 2291.00p {vcc-0.3} 2311.00p {vcc} 2541.00p {vcc} 2561.00p {vcc-0.3} 2791.00p {vcc-0.3} 2811.00p {vcc} 3041.00p {vcc} 3061.00p {vcc-0.3} 4041.00p {vcc-0.3} 4061.00p {vcc} 4791.00p {vcc} 4811.00p {vcc-0.3} 5291.00p {vcc-0.3} 5311.00p {vcc} 5541.00p {vcc} 5561.00p {vcc-0.3} 6500.00p {vcc-0.3})
vdm1n m1ns 0 pwl(0.00p {vcc} 791.00p {vcc} 811.00p {vcc-0.3} 1291.00p {vcc-0.3} 1311.00p {vcc} 2291.00p {vcc} 2311.00p {vcc-0.3} 2541.00p {vcc-0.3} 2561.00p {vcc} 2791.00p {vcc} 2811.00p {vcc-0.3} 3041.00p {vcc-0.3} 3061.00p {vcc} 4041.00p {vcc} 4061.00p {vcc-0.3} 4791.00p {vcc-0.3} 4811.00p {vcc} 5291.00p {vcc} 5311.00p {vcc-0.3} 5541.00p {vcc-0.3} 5561.00p {vcc} 6500.00p {vcc})
rdm1p m1ps m1p 150
rdm1n m1ns m1n 150
cdm1p m1p 0 30f
cdm1n m1n 0 30f
vdm2p m2ps 0 pwl(0.00p {vcc} 603.50p {vcc} 623.50p {vcc-0.3} 853.50p {vcc-0.3} 873.50p {vcc} 1103.50p {vcc} 1123.50p {vcc-0.3} 1353.50p {vcc-0.3} 1373.50p {vcc} 1603.50p {vcc} 1623.50p {vcc-0.3} 2103.50p {vcc-0.3} 2123.50p {vcc} 3353.50p {vcc} 3373.50p {vcc-0.3} 4853.50p {vcc-0.3} 4873.50p {vcc} 5603.50p {vcc} 5623.50p {vcc-0.3} 6500.00p {vcc-0.3})
vdm2n m2ns 0 pwl(0.00p {vcc-0.3} 603.50p {vcc-0.3} 623.50p {vcc} 853.50p {vcc} 873.50p {vcc-0.3} 1103.50p {vcc-0.3} 1123.50p {vcc} 1353.50p {vcc} 1373.50p {vcc-0.3} 1603.50p {vcc-0.3} 1623.50p {vcc} 2103.50p {vcc} 2123.50p {vcc-0.3} 3353.50p {vcc-0.3} 3373.50p {vcc} 4853.50p {vcc} 4873.50p {vcc-0.3} 5603.50p {vcc-0.3} 5623.50p {vcc} 6500.00p {vcc})
rdm2p m2ps m2p 150
rdm2n m2ns m2n 150
cdm2p m2p 0 30f
cdm2n m2n 0 30f
vdm3p m3ps 0 pwl(0.00p {vcc-0.3} 666.00p {vcc-0.3} 686.00p {vcc} 1166.00p {vcc} 1186.00p {vcc-0.3} 1416.00p {vcc-0.3} 1436.00p {vcc} 1666.00p {vcc} 1686.00p {vcc-0.3} 1916.00p {vcc-0.3} 1936.00p {vcc} 2416.00p {vcc} 2436.00p {vcc-0.3} 2666.00p {vcc-0.3} 2686.00p {vcc} 3916.00p {vcc} 3936.00p {vcc-0.3} 4166.00p {vcc-0.3} 4186.00p {vcc} 4416.00p {vcc} 4436.00p {vcc-0.3} 5166.00p {vcc-0.3} 5186.00p {vcc} 5666.00p {vcc} 5686.00p {vcc-0.3} 5916.00p {vcc-0.3} 5936.00p {vcc} 6166.00p {vcc} 6186.00p {vcc-0.3} 6500.00p {vcc-0.3})
vdm3n m3ns 0 pwl(0.00p {vcc} 666.00p {vcc} 686.00p {vcc-0.3} 1166.00p {vcc-0.3} 1186.00p {vcc} 1416.00p {vcc} 1436.00p {vcc-0.3} 1666.00p {vcc-0.3} 1686.00p {vcc} 1916.00p {vcc} 1936.00p {vcc-0.3} 2416.00p {vcc-0.3} 2436.00p {vcc} 2666.00p {vcc} 2686.00p {vcc-0.3} 3916.00p {vcc-0.3} 3936.00p {vcc} 4166.00p {vcc} 4186.00p {vcc-0.3} 4416.00p {vcc-0.3} 4436.00p {vcc} 5166.00p {vcc} 5186.00p {vcc-0.3} 5666.00p {vcc-0.3} 5686.00p {vcc} 5916.00p {vcc} 5936.00p {vcc-0.3} 6166.00p {vcc-0.3} 6186.00p {vcc} 6500.00p {vcc})
rdm3p m3ps m3p 150
rdm3n m3ns m3n 150
cdm3p m3p 0 30f
cdm3n m3n 0 30f
vdl0p l0ps 0 pwl(0.00p {vcc-0.3} 478.50p {vcc-0.3} 498.50p {vcc} 728.50p {vcc} 748.50p {vcc-0.3} 1728.50p {vcc-0.3} 1748.50p {vcc} 2478.50p {vcc} 2498.50p {vcc-0.3} 3228.50p {vcc-0.3} 3248.50p {vcc} 3478.50p {vcc} 3498.50p {vcc-0.3} 3978.50p {vcc-0.3} 3998.50p {vcc} 4228.50p {vcc} 4248.50p {vcc-0.3} 4728.50p {vcc-0.3} 4748.50p {vcc} 5228.50p {vcc} 5248.50p {vcc-0.3} 5478.50p {vcc-0.3} 5498.50p {vcc} 5978.50p {vcc} 5998.50p {vcc-0.3} 6500.00p {vcc-0.3})
vdl0n l0ns 0 pwl(0.00p {vcc} 478.50p {vcc} 498.50p {vcc-0.3} 728.50p {vcc-0.3} 748.50p {vcc} 1728.50p {vcc} 1748.50p {vcc-0.3} 2478.50p {vcc-0.3} 2498.50p {vcc} 3228.50p {vcc} 3248.50p {vcc-0.3} 3478.50p {vcc-0.3} 3498.50p {vcc} 3978.50p {vcc} 3998.50p {vcc-0.3} 4228.50p {vcc-0.3} 4248.50p {vcc} 4728.50p {vcc} 4748.50p {vcc-0.3} 5228.50p {vcc-0.3} 5248.50p {vcc} 5478.50p {vcc} 5498.50p {vcc-0.3} 5978.50p {vcc-0.3} 5998.50p {vcc} 6500.00p {vcc})
rdl0p l0ps l0p 150
rdl0n l0ns l0n 150
cdl0p l0p 0 30f
cdl0n l0n 0 30f
vdl1p l1ps 0 pwl(0.00p {vcc} 541.00p {vcc} 561.00p {vcc-0.3} 791.00p {vcc-0.3} 811.00p {vcc} 1291.00p {vcc} 1311.00p {vcc-0.3} 2041.00p {vcc-0.3} 2061.00p {vcc} 2541.00p {vcc} 2561.00p {vcc-0.3} 2791.00p {vcc-0.3} 2811.00p {vcc} 3041.00p {vcc} 3061.00p {vcc-0.3} 3541.00p {vcc-0.3} 3561.00p {vcc} 3791.00p {vcc} 3811.00p {vcc-0.3} 4041.00p {vcc-0.3} 4061.00p {vcc} 4791.00p {vcc} 4811.00p {vcc-0.3} 5041.00p {vcc-0.3} 5061.00p {vcc} 5791.00p {vcc} 5811.00p {vcc-0.3} 6500.00p {vcc-0.3})
vdl1n l1ns 0 pwl(0.00p {vcc-0.3} 541.00p {vcc-0.3} 561.00p {vcc} 791.00p {vcc} 811.00p {vcc-0.3} 1291.00p {vcc-0.3} 1311.00p {vcc} 2041.00p {vcc} 2061.00p {vcc-0.3} 2541.00p {vcc-0.3} 2561.00p {vcc} 2791.00p {vcc} 2811.00p {vcc-0.3} 3041.00p {vcc-0.3} 3061.00p {vcc} 3541.00p {vcc} 3561.00p {vcc-0.3} 3791.00p {vcc-0.3} 3811.00p {vcc} 4041.00p {vcc} 4061.00p {vcc-0.3} 4791.00p {vcc-0.3} 4811.00p {vcc} 5041.00p {vcc} 5061.00p {vcc-0.3} 5791.00p {vcc-0.3} 5811.00p {vcc} 6500.00p {vcc})
rdl1p l1ps l1p 150
rdl1n l1ns l1n 150
cdl1p l1p 0 30f
cdl1n l1n 0 30f
vdl2p l2ps 0 pwl(0.00p {vcc} 603.50p {vcc} 623.50p {vcc-0.3} 853.50p {vcc-0.3} 873.50p {vcc} 2603.50p {vcc} 2623.50p {vcc-0.3} 4103.50p {vcc-0.3} 4123.50p {vcc} 4353.50p {vcc} 4373.50p {vcc-0.3} 5603.50p {vcc-0.3} 5623.50p {vcc} 6103.50p {vcc} 6123.50p {vcc-0.3} 6500.00p {vcc-0.3})
vdl2n l2ns 0 pwl(0.00p {vcc-0.3} 603.50p {vcc-0.3} 623.50p {vcc} 853.50p {vcc} 873.50p {vcc-0.3} 2603.50p {vcc-0.3} 2623.50p {vcc} 4103.50p {vcc} 4123.50p {vcc-0.3} 4353.50p {vcc-0.3} 4373.50p {vcc} 5603.50p {vcc} 5623.50p {vcc-0.3} 6103.50p {vcc-0.3} 6123.50p {vcc} 6500.00p {vcc})
rdl2p l2ps l2p 150
rdl2n l2ns l2n 150
cdl2p l2p 0 30f
cdl2n l2n 0 30f
vdl3p l3ps 0 pwl(0.00p {vcc-0.3} 666.00p {vcc-0.3} 686.00p {vcc} 1666.00p {vcc} 1686.00p {vcc-0.3} 2166.00p {vcc-0.3} 2186.00p {vcc} 2416.00p {vcc} 2436.00p {vcc-0.3} 3166.00p {vcc-0.3} 3186.00p {vcc} 3416.00p {vcc} 3436.00p {vcc-0.3} 3666.00p {vcc-0.3} 3686.00p {vcc} 4166.00p {vcc} 4186.00p {vcc-0.3} 4666.00p {vcc-0.3} 4686.00p {vcc} 5416.00p {vcc} 5436.00p {vcc-0.3} 5666.00p {vcc-0.3} 5686.00p {vcc} 5916.00p {vcc} 5936.00p {vcc-0.3} 6166.00p {vcc-0.3} 6186.00p {vcc} 6500.00p {vcc})
vdl3n l3ns 0 pwl(0.00p {vcc} 666.00p {vcc} 686.00p {vcc-0.3} 1666.00p {vcc-0.3} 1686.00p {vcc} 2166.00p {vcc} 2186.00p {vcc-0.3} 2416.00p {vcc-0.3} 2436.00p {vcc} 3166.00p {vcc} 3186.00p {vcc-0.3} 3416.00p {vcc-0.3} 3436.00p {vcc} 3666.00p {vcc} 3686.00p {vcc-0.3} 4166.00p {vcc-0.3} 4186.00p {vcc} 4666.00p {vcc} 4686.00p {vcc-0.3} 5416.00p {vcc-0.3} 5436.00p {vcc} 5666.00p {vcc} 5686.00p {vcc-0.3} 5916.00p {vcc-0.3} 5936.00p {vcc} 6166.00p {vcc} 6186.00p {vcc-0.3} 6500.00p {vcc-0.3})
rdl3p l3ps l3p 150
rdl3n l3ns l3n 150
cdl3p l3p 0 30f
cdl3n l3n 0 30f
vddp dps 0 pwl(0.00p {vcc} 728.50p {vcc} 748.50p {vcc-0.3} 1478.50p {vcc-0.3} 1498.50p {vcc} 1728.50p {vcc} 1748.50p {vcc-0.3} 2228.50p {vcc-0.3} 2248.50p {vcc} 2478.50p {vcc} 2498.50p {vcc-0.3} 2978.50p {vcc-0.3} 2998.50p {vcc} 3478.50p {vcc} 3498.50p {vcc-0.3} 3728.50p {vcc-0.3} 3748.50p {vcc} 3978.50p {vcc} 3998.50p {vcc-0.3} 4478.50p {vcc-0.3} 4498.50p {vcc} 4728.50p {vcc} 4748.50p {vcc-0.3} 4978.50p {vcc-0.3} 4998.50p {vcc} 5478.50p {vcc} 5498.50p {vcc-0.3} 5728.50p {vcc-0.3} 5748.50p {vcc} 6500.00p {vcc})
vddn dns 0 pwl(0.00p {vcc-0.3} 728.50p {vcc-0.3} 748.50p {vcc} 1478.50p {vcc} 1498.50p {vcc-0.3} 1728.50p {vcc-0.3} 1748.50p {vcc} 2228.50p {vcc} 2248.50p {vcc-0.3} 2478.50p {vcc-0.3} 2498.50p {vcc} 2978.50p {vcc} 2998.50p {vcc-0.3} 3478.50p {vcc-0.3} 3498.50p {vcc} 3728.50p {vcc} 3748.50p {vcc-0.3} 3978.50p {vcc-0.3} 3998.50p {vcc} 4478.50p {vcc} 4498.50p {vcc-0.3} 4728.50p {vcc-0.3} 4748.50p {vcc} 4978.50p {vcc} 4998.50p {vcc-0.3} 5478.50p {vcc-0.3} 5498.50p {vcc} 5728.50p {vcc} 5748.50p {vcc-0.3} 6500.00p {vcc-0.3})
rddp dps dp 150
rddn dns dn 150
cddp dp 0 30f
cddn dn 0 30f
* 60 mV into the second latch shows its regeneration
vdep eps 0 pwl(0.00p {vcc} 728.50p {vcc} 748.50p {vcc-0.06} 1478.50p {vcc-0.06} 1498.50p {vcc} 1728.50p {vcc} 1748.50p {vcc-0.06} 2228.50p {vcc-0.06} 2248.50p {vcc} 2478.50p {vcc} 2498.50p {vcc-0.06} 2978.50p {vcc-0.06} 2998.50p {vcc} 3478.50p {vcc} 3498.50p {vcc-0.06} 3728.50p {vcc-0.06} 3748.50p {vcc} 3978.50p {vcc} 3998.50p {vcc-0.06} 4478.50p {vcc-0.06} 4498.50p {vcc} 4728.50p {vcc} 4748.50p {vcc-0.06} 4978.50p {vcc-0.06} 4998.50p {vcc} 5478.50p {vcc} 5498.50p {vcc-0.06} 5728.50p {vcc-0.06} 5748.50p {vcc} 6500.00p {vcc})
vden ens 0 pwl(0.00p {vcc-0.06} 728.50p {vcc-0.06} 748.50p {vcc} 1478.50p {vcc} 1498.50p {vcc-0.06} 1728.50p {vcc-0.06} 1748.50p {vcc} 2228.50p {vcc} 2248.50p {vcc-0.06} 2478.50p {vcc-0.06} 2498.50p {vcc} 2978.50p {vcc} 2998.50p {vcc-0.06} 3478.50p {vcc-0.06} 3498.50p {vcc} 3728.50p {vcc} 3748.50p {vcc-0.06} 3978.50p {vcc-0.06} 3998.50p {vcc} 4478.50p {vcc} 4498.50p {vcc-0.06} 4728.50p {vcc-0.06} 4748.50p {vcc} 4978.50p {vcc} 4998.50p {vcc-0.06} 5478.50p {vcc-0.06} 5498.50p {vcc} 5728.50p {vcc} 5748.50p {vcc-0.06} 6500.00p {vcc-0.06})
rdep eps ep 150
rden ens en 150
cdep ep 0 30f
cden en 0 30f

* one selector input as a load, its pair carrying the selector tail
.subckt tb_input vcc gnd ip in
xsp ip bp gnd selector_shift
xsn in bn gnd selector_shift
xqp vcc bp e gnd npn13G2 Nx=1
xqn vcc bn e gnd npn13G2 Nx=1
it e gnd dc 2.3m
.ends tb_input

* the main msb selector input, with its lower-impedance divider
.subckt tb_input_msb vcc gnd ip in
xsp ip bp gnd selector_main_shift ls=9.57u lg=51.4u wc=11.55u
xsn in bn gnd selector_main_shift ls=9.57u lg=51.4u wc=11.55u
xqp vcc bp e gnd npn13G2 Nx=2
xqn vcc bn e gnd npn13G2 Nx=2
it e gnd dc 4.5m
.ends tb_input_msb

.control
save v(c1gn) v(c1gp) v(ck0n) v(ck0p) v(ck90n) v(ck90p) v(dn) v(dp) v(en) v(ep) v(f1n0) v(f1n1) v(f1n2) v(f1n3) v(f1p0) v(f1p1) v(f1p2) v(f1p3) v(f2n0) v(f2n1) v(f2n2) v(f2n3) v(f2p0) v(f2p1) v(f2p2) v(f2p3) v(kn0) v(kn90) v(kp0) v(kp90) v(lon) v(lop) v(mon) v(mop) v(qn) v(qp) v(rn) v(rp) v(son) v(sop) v(vbt) v(vccc) v(vccm) v(w0) v(w1) v(w2) v(w3) v(wl0) v(wl1) v(wl2) v(wl3) v(xclock.cascode) v(xclock.cascodetail) v(xclock.de0n) v(xclock.de0p) v(xclock.de90n) v(xclock.de90p) v(xclock.dv0) v(xclock.dv1) v(xclock.dv2) v(xclock.dv3) v(xclock.dw0) v(xclock.dw1) v(xclock.dw2) v(xclock.dw3) v(xclock.e0n) v(xclock.e0p) v(xclock.e90n) v(xclock.e90p) v(xclock.ek0) v(xclock.ek90) v(xclock.ex0) v(xclock.ex90) v(xclock.g1n0) v(xclock.g1n1) v(xclock.g1n2) v(xclock.g1n3) v(xclock.g1p0) v(xclock.g1p1) v(xclock.g1p2) v(xclock.g1p3) v(xclock.g2n0) v(xclock.g2n1) v(xclock.g2n2) v(xclock.g2n3) v(xclock.g2p0) v(xclock.g2p1) v(xclock.g2p2) v(xclock.g2p3) v(xclock.ku0n) v(xclock.ku0p) v(xclock.ku90n) v(xclock.ku90p) v(xclock.kx0n) v(xclock.kx0p) v(xclock.kx90n) v(xclock.kx90p) v(xclock.l0) v(xclock.l1) v(xclock.l2) v(xclock.l3) v(xclock.n0a) v(xclock.n0b) v(xclock.n1a) v(xclock.n1b) v(xclock.n2a) v(xclock.n2b) v(xclock.n3a) v(xclock.n3b) v(xclock.sn) v(xclock.sp) v(xclock.tail0a) v(xclock.tail0b) v(xclock.tail90a) v(xclock.tail90b) v(xclock.tailk0) v(xclock.tailk90) v(xclock.tailx0) v(xclock.tailx90) v(xclock.xf1l0.mn) v(xclock.xf1l0.mp) v(xclock.xf1l0.xmaster.hold) v(xclock.xf1l0.xmaster.sample) v(xclock.xf1l0.xmaster.tail) v(xclock.xf1l0.xslave.hold) v(xclock.xf1l0.xslave.sample) v(xclock.xf1l0.xslave.tail) v(xclock.xf1l1.mn) v(xclock.xf1l1.mp) v(xclock.xf1l1.xmaster.hold) v(xclock.xf1l1.xmaster.sample) v(xclock.xf1l1.xmaster.tail) v(xclock.xf1l1.xslave.hold) v(xclock.xf1l1.xslave.sample) v(xclock.xf1l1.xslave.tail) v(xclock.xf1l2.mn) v(xclock.xf1l2.mp) v(xclock.xf1l2.xmaster.hold) v(xclock.xf1l2.xmaster.sample) v(xclock.xf1l2.xmaster.tail) v(xclock.xf1l2.xslave.hold) v(xclock.xf1l2.xslave.sample) v(xclock.xf1l2.xslave.tail) v(xclock.xf1l3.mn) v(xclock.xf1l3.mp) v(xclock.xf1l3.xmaster.hold) v(xclock.xf1l3.xmaster.sample) v(xclock.xf1l3.xmaster.tail) v(xclock.xf1l3.xslave.hold) v(xclock.xf1l3.xslave.sample) v(xclock.xf1l3.xslave.tail) v(xclock.xf1n0.drain) v(xclock.xf1n1.drain) v(xclock.xf1n2.drain) v(xclock.xf1n3.drain) v(xclock.xf1p0.drain) v(xclock.xf1p1.drain) v(xclock.xf1p2.drain) v(xclock.xf1p3.drain) v(xclock.xf2l0.mn) v(xclock.xf2l0.mp) v(xclock.xf2l0.xmaster.hold) v(xclock.xf2l0.xmaster.sample) v(xclock.xf2l0.xmaster.tail) v(xclock.xf2l0.xslave.hold) v(xclock.xf2l0.xslave.sample) v(xclock.xf2l0.xslave.tail) v(xclock.xf2l1.mn) v(xclock.xf2l1.mp) v(xclock.xf2l1.xmaster.hold) v(xclock.xf2l1.xmaster.sample) v(xclock.xf2l1.xmaster.tail) v(xclock.xf2l1.xslave.hold) v(xclock.xf2l1.xslave.sample) v(xclock.xf2l1.xslave.tail) v(xclock.xf2l2.mn) v(xclock.xf2l2.mp) v(xclock.xf2l2.xmaster.hold) v(xclock.xf2l2.xmaster.sample) v(xclock.xf2l2.xmaster.tail) v(xclock.xf2l2.xslave.hold) v(xclock.xf2l2.xslave.sample) v(xclock.xf2l2.xslave.tail) v(xclock.xf2l3.mn) v(xclock.xf2l3.mp) v(xclock.xf2l3.xmaster.hold) v(xclock.xf2l3.xmaster.sample) v(xclock.xf2l3.xmaster.tail) v(xclock.xf2l3.xslave.hold) v(xclock.xf2l3.xslave.sample) v(xclock.xf2l3.xslave.tail) v(xclock.xf2n0.drain) v(xclock.xf2n1.drain) v(xclock.xf2n2.drain) v(xclock.xf2n3.drain) v(xclock.xf2p0.drain) v(xclock.xf2p1.drain) v(xclock.xf2p2.drain) v(xclock.xf2p3.drain) v(xclock.xframe.mn) v(xclock.xframe.mp) v(xclock.xframe.xmaster.hold) v(xclock.xframe.xmaster.sample) v(xclock.xframe.xmaster.tail) v(xclock.xframe.xslave.hold) v(xclock.xframe.xslave.sample) v(xclock.xframe.xslave.tail) v(xclock.xkn0.drain) v(xclock.xkn90.drain) v(xclock.xkp0.drain) v(xclock.xkp90.drain) v(xlatch.eh) v(xlatch.et) v(xlatch.tail) v(xmain.w0) v(xmain.w1) v(xmain.w2) v(xmain.w3) v(xmain.xlsb.b0n) v(xmain.xlsb.b0p) v(xmain.xlsb.b1n) v(xmain.xlsb.b1p) v(xmain.xlsb.b2n) v(xmain.xlsb.b2p) v(xmain.xlsb.b3n) v(xmain.xlsb.b3p) v(xmain.xlsb.e0) v(xmain.xlsb.e1) v(xmain.xlsb.e2) v(xmain.xlsb.e3) v(xmain.xlsb.tail) v(xmain.xmsb.b0n) v(xmain.xmsb.b0p) v(xmain.xmsb.b1n) v(xmain.xmsb.b1p) v(xmain.xmsb.b2n) v(xmain.xmsb.b2p) v(xmain.xmsb.b3n) v(xmain.xmsb.b3p) v(xmain.xmsb.e0) v(xmain.xmsb.e1) v(xmain.xmsb.e2) v(xmain.xmsb.e3) v(xmain.xmsb.tail) v(xmain.xwindows.cascode) v(xmain.xwindows.cascodetail) v(xmain.xwindows.de0n) v(xmain.xwindows.de0p) v(xmain.xwindows.de90n) v(xmain.xwindows.de90p) v(xmain.xwindows.dw0) v(xmain.xwindows.dw1) v(xmain.xwindows.dw2) v(xmain.xwindows.dw3) v(xmain.xwindows.e0n) v(xmain.xwindows.e0p) v(xmain.xwindows.e90n) v(xmain.xwindows.e90p) v(xmain.xwindows.l0) v(xmain.xwindows.l1) v(xmain.xwindows.l2) v(xmain.xwindows.l3) v(xmain.xwindows.n0a) v(xmain.xwindows.n0b) v(xmain.xwindows.n1a) v(xmain.xwindows.n1b) v(xmain.xwindows.n2a) v(xmain.xwindows.n2b) v(xmain.xwindows.n3a) v(xmain.xwindows.n3b) v(xmain.xwindows.tail0a) v(xmain.xwindows.tail0b) v(xmain.xwindows.tail90a) v(xmain.xwindows.tail90b) v(xsel.b0n) v(xsel.b0p) v(xsel.b1n) v(xsel.b1p) v(xsel.b2n) v(xsel.b2p) v(xsel.b3n) v(xsel.b3p) v(xsel.e0) v(xsel.e1) v(xsel.e2) v(xsel.e3) v(xsel.tail) v(xweak.eh) v(xweak.et) v(xweak.tail) i(vvccs) i(vvccm) i(vvccl) i(vvccc)
tran 0.5p 6.5000n 0 1p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sel_tb.out v(c1gn) v(c1gp) v(ck0n) v(ck0p) v(ck90n) v(ck90p) v(dn) v(dp) v(en) v(ep) v(f1n0) v(f1n1) v(f1n2) v(f1n3) v(f1p0) v(f1p1) v(f1p2) v(f1p3) v(f2n0) v(f2n1) v(f2n2) v(f2n3) v(f2p0) v(f2p1) v(f2p2) v(f2p3) v(kn0) v(kn90) v(kp0) v(kp90) v(lon) v(lop) v(mon) v(mop) v(qn) v(qp) v(rn) v(rp) v(son) v(sop) v(vbt) v(vccc) v(vccm) v(w0) v(w1) v(w2) v(w3) v(wl0) v(wl1) v(wl2) v(wl3) v(xclock.cascode) v(xclock.cascodetail) v(xclock.de0n) v(xclock.de0p) v(xclock.de90n) v(xclock.de90p) v(xclock.dv0) v(xclock.dv1) v(xclock.dv2) v(xclock.dv3) v(xclock.dw0) v(xclock.dw1) v(xclock.dw2) v(xclock.dw3) v(xclock.e0n) v(xclock.e0p) v(xclock.e90n) v(xclock.e90p) v(xclock.ek0) v(xclock.ek90) v(xclock.ex0) v(xclock.ex90) v(xclock.g1n0) v(xclock.g1n1) v(xclock.g1n2) v(xclock.g1n3) v(xclock.g1p0) v(xclock.g1p1) v(xclock.g1p2) v(xclock.g1p3) v(xclock.g2n0) v(xclock.g2n1) v(xclock.g2n2) v(xclock.g2n3) v(xclock.g2p0) v(xclock.g2p1) v(xclock.g2p2) v(xclock.g2p3) v(xclock.ku0n) v(xclock.ku0p) v(xclock.ku90n) v(xclock.ku90p) v(xclock.kx0n) v(xclock.kx0p) v(xclock.kx90n) v(xclock.kx90p) v(xclock.l0) v(xclock.l1) v(xclock.l2) v(xclock.l3) v(xclock.n0a) v(xclock.n0b) v(xclock.n1a) v(xclock.n1b) v(xclock.n2a) v(xclock.n2b) v(xclock.n3a) v(xclock.n3b) v(xclock.sn) v(xclock.sp) v(xclock.tail0a) v(xclock.tail0b) v(xclock.tail90a) v(xclock.tail90b) v(xclock.tailk0) v(xclock.tailk90) v(xclock.tailx0) v(xclock.tailx90) v(xclock.xf1l0.mn) v(xclock.xf1l0.mp) v(xclock.xf1l0.xmaster.hold) v(xclock.xf1l0.xmaster.sample) v(xclock.xf1l0.xmaster.tail) v(xclock.xf1l0.xslave.hold) v(xclock.xf1l0.xslave.sample) v(xclock.xf1l0.xslave.tail) v(xclock.xf1l1.mn) v(xclock.xf1l1.mp) v(xclock.xf1l1.xmaster.hold) v(xclock.xf1l1.xmaster.sample) v(xclock.xf1l1.xmaster.tail) v(xclock.xf1l1.xslave.hold) v(xclock.xf1l1.xslave.sample) v(xclock.xf1l1.xslave.tail) v(xclock.xf1l2.mn) v(xclock.xf1l2.mp) v(xclock.xf1l2.xmaster.hold) v(xclock.xf1l2.xmaster.sample) v(xclock.xf1l2.xmaster.tail) v(xclock.xf1l2.xslave.hold) v(xclock.xf1l2.xslave.sample) v(xclock.xf1l2.xslave.tail) v(xclock.xf1l3.mn) v(xclock.xf1l3.mp) v(xclock.xf1l3.xmaster.hold) v(xclock.xf1l3.xmaster.sample) v(xclock.xf1l3.xmaster.tail) v(xclock.xf1l3.xslave.hold) v(xclock.xf1l3.xslave.sample) v(xclock.xf1l3.xslave.tail) v(xclock.xf1n0.drain) v(xclock.xf1n1.drain) v(xclock.xf1n2.drain) v(xclock.xf1n3.drain) v(xclock.xf1p0.drain) v(xclock.xf1p1.drain) v(xclock.xf1p2.drain) v(xclock.xf1p3.drain) v(xclock.xf2l0.mn) v(xclock.xf2l0.mp) v(xclock.xf2l0.xmaster.hold) v(xclock.xf2l0.xmaster.sample) v(xclock.xf2l0.xmaster.tail) v(xclock.xf2l0.xslave.hold) v(xclock.xf2l0.xslave.sample) v(xclock.xf2l0.xslave.tail) v(xclock.xf2l1.mn) v(xclock.xf2l1.mp) v(xclock.xf2l1.xmaster.hold) v(xclock.xf2l1.xmaster.sample) v(xclock.xf2l1.xmaster.tail) v(xclock.xf2l1.xslave.hold) v(xclock.xf2l1.xslave.sample) v(xclock.xf2l1.xslave.tail) v(xclock.xf2l2.mn) v(xclock.xf2l2.mp) v(xclock.xf2l2.xmaster.hold) v(xclock.xf2l2.xmaster.sample) v(xclock.xf2l2.xmaster.tail) v(xclock.xf2l2.xslave.hold) v(xclock.xf2l2.xslave.sample) v(xclock.xf2l2.xslave.tail) v(xclock.xf2l3.mn) v(xclock.xf2l3.mp) v(xclock.xf2l3.xmaster.hold) v(xclock.xf2l3.xmaster.sample) v(xclock.xf2l3.xmaster.tail) v(xclock.xf2l3.xslave.hold) v(xclock.xf2l3.xslave.sample) v(xclock.xf2l3.xslave.tail) v(xclock.xf2n0.drain) v(xclock.xf2n1.drain) v(xclock.xf2n2.drain) v(xclock.xf2n3.drain) v(xclock.xf2p0.drain) v(xclock.xf2p1.drain) v(xclock.xf2p2.drain) v(xclock.xf2p3.drain) v(xclock.xframe.mn) v(xclock.xframe.mp) v(xclock.xframe.xmaster.hold) v(xclock.xframe.xmaster.sample) v(xclock.xframe.xmaster.tail) v(xclock.xframe.xslave.hold) v(xclock.xframe.xslave.sample) v(xclock.xframe.xslave.tail) v(xclock.xkn0.drain) v(xclock.xkn90.drain) v(xclock.xkp0.drain) v(xclock.xkp90.drain) v(xlatch.eh) v(xlatch.et) v(xlatch.tail) v(xmain.w0) v(xmain.w1) v(xmain.w2) v(xmain.w3) v(xmain.xlsb.b0n) v(xmain.xlsb.b0p) v(xmain.xlsb.b1n) v(xmain.xlsb.b1p) v(xmain.xlsb.b2n) v(xmain.xlsb.b2p) v(xmain.xlsb.b3n) v(xmain.xlsb.b3p) v(xmain.xlsb.e0) v(xmain.xlsb.e1) v(xmain.xlsb.e2) v(xmain.xlsb.e3) v(xmain.xlsb.tail) v(xmain.xmsb.b0n) v(xmain.xmsb.b0p) v(xmain.xmsb.b1n) v(xmain.xmsb.b1p) v(xmain.xmsb.b2n) v(xmain.xmsb.b2p) v(xmain.xmsb.b3n) v(xmain.xmsb.b3p) v(xmain.xmsb.e0) v(xmain.xmsb.e1) v(xmain.xmsb.e2) v(xmain.xmsb.e3) v(xmain.xmsb.tail) v(xmain.xwindows.cascode) v(xmain.xwindows.cascodetail) v(xmain.xwindows.de0n) v(xmain.xwindows.de0p) v(xmain.xwindows.de90n) v(xmain.xwindows.de90p) v(xmain.xwindows.dw0) v(xmain.xwindows.dw1) v(xmain.xwindows.dw2) v(xmain.xwindows.dw3) v(xmain.xwindows.e0n) v(xmain.xwindows.e0p) v(xmain.xwindows.e90n) v(xmain.xwindows.e90p) v(xmain.xwindows.l0) v(xmain.xwindows.l1) v(xmain.xwindows.l2) v(xmain.xwindows.l3) v(xmain.xwindows.n0a) v(xmain.xwindows.n0b) v(xmain.xwindows.n1a) v(xmain.xwindows.n1b) v(xmain.xwindows.n2a) v(xmain.xwindows.n2b) v(xmain.xwindows.n3a) v(xmain.xwindows.n3b) v(xmain.xwindows.tail0a) v(xmain.xwindows.tail0b) v(xmain.xwindows.tail90a) v(xmain.xwindows.tail90b) v(xsel.b0n) v(xsel.b0p) v(xsel.b1n) v(xsel.b1p) v(xsel.b2n) v(xsel.b2p) v(xsel.b3n) v(xsel.b3p) v(xsel.e0) v(xsel.e1) v(xsel.e2) v(xsel.e3) v(xsel.tail) v(xweak.eh) v(xweak.et) v(xweak.tail) i(vvccs) i(vvccm) i(vvccl) i(vvccc)
.endc
.end
