* trim_comparator: clocked comparator for the trim loop, with its own offset trim

.subckt trim_comparator_inv vdd gnd a y
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends trim_comparator_inv

.subckt trim_comparator_nor2 vdd gnd a b y
xpa ny a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb y b ny vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends trim_comparator_nor2

* cmp_out is high when inp is above inn. cmp_offset is offset binary with 16 as zero, and each
* code up lowers the input difference (inp - inn) at which cmp_out turns high by about 1 mV.
.subckt trim_comparator vcc vdd gnd vbt inp inn cmp_clk cmp_offset0 cmp_offset1 cmp_offset2
+ cmp_offset3 cmp_offset4 cmp_out

* The inputs sit at vcc - 0.2 to vcc - 0.6 V, too high for a pmos pair and fed from taps of
* up to 80 kOhm, where an npn's base current would read as millivolts. An hv nmos pair draws
* no current and folds into the vdd domain through hv pmos cascodes.

* tail, 40 uA
* 0.4 um at L = 0.5 um on vbt, as the CML tails; the hv cascode (2 uA/um, VGS 0.73 V)
* keeps the lv device near 0.4 V while the tail node follows the inputs up to 1.7 V
xtail_lv ntail vbt gnd gnd sg13_lv_nmos w=0.4u l=0.5u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xtail_hv tail vdd ntail gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=4.2p ad=3.8p ps=22.36u pd=20.76u

* input pair
* 2 uA/um at L = 1 um: gm/ID 11 in tables/hv_nmos_gmid.csv (source at gnd). Here the sources sit
* 1.2 to 1.7 V above the bulk, and the testbench shows about half of that gm.
* 10 um2 a device for 3 mV of pair offset (1 sigma), inside the trim range
xin_p fold_a inp tail gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xin_n fold_b inn tail gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* fold current sources, 30 uA each, and their bias
* 0.3 um on vbt gives 30 uA into the hv pmos diode. L = 4 um keeps the sources in weak
* inversion, so they hold their current down to 0.15 V across them at slow (fold nodes near
* vdd plus one VSG)
xbias_lv nbias vbt gnd gnd sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbias_hv vbp vdd nbias gnd sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbias_p vbp vbp vcc vcc sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsrc_a fold_a vbp vcc vcc sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsrc_b fold_b vbp vcc vcc sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcbias vbp vcc cap_cmim w=5u l=5u

* cascodes into the vdd domain, gates on vdd
xcas_a low_a vdd fold_a vcc sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcas_b low_b vdd fold_b vcc sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Loads: 10 uA at balance gives 0.33 V, and the full 30 uA of a source stops at 1.0 V, below
* the 1.32 V that the latch's lv gates may see. Gain about 3.5 to the latch.
xload_a low_a gnd gnd rhigh w=1u l=24u
xload_b low_b gnd gnd rhigh w=1u l=24u

* offset trim
* 3 uA from a tenth of the bias pmos into 28 units gives 0.11 uA a unit. With the pair's gm near
* 0.11 mS a unit is about 1 mV at the input and the 31 codes span +-16 mV, over 4 sigma
* of the expected offset. Side a sinks cmp_offset units, side b a fixed 16, so code 16 adds nothing.
xunit_src nunit vbp vcc vcc sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xunit_diode nunit nunit gnd gnd sg13_lv_nmos w=0.3u l=4u m=28 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdac0 low_a cmp_offset0 d0 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdac1 low_a cmp_offset1 d1 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdac2 low_a cmp_offset2 d2 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdac3 low_a cmp_offset3 d3 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdac4 low_a cmp_offset4 d4 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xfix low_b vdd dfix gnd sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsink0 d0 nunit gnd gnd sg13_lv_nmos w=0.3u l=4u m=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsink1 d1 nunit gnd gnd sg13_lv_nmos w=0.3u l=4u m=2 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsink2 d2 nunit gnd gnd sg13_lv_nmos w=0.3u l=4u m=4 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsink3 d3 nunit gnd gnd sg13_lv_nmos w=0.3u l=4u m=8 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsink4 d4 nunit gnd gnd sg13_lv_nmos w=0.3u l=4u m=16 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsinkfix dfix nunit gnd gnd sg13_lv_nmos w=0.3u l=4u m=16 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* clock
xclk_in vdd gnd cmp_clk clkb trim_comparator_inv

* Double-tail latch with a pmos first stage, which suits the 0.2 to 0.33 V preamp outputs. No
* stack is more than two devices high, so it resolves at vdd 1.14 V. While cmp_clk is low, ia
* and ib sit at gnd and out_a and out_b at vdd. After the rising edge the faster of ia and ib
* turns off its output's pull-up first, and that output falls.

* first stage
* 8 um tail, 0.2 mA at VSG 1.1 V (lv pmos, L = 0.13 um)
xsa_tail st clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 2 x 0.5 um pair for 2 mV (1 sigma), about 0.6 mV at the input after the preamp's gain
xsa_in_a ia low_a st vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa_in_b ib low_b st vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa_rst_ia ia clkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsa_rst_ib ib clkb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage: cross-coupled inverters on a clocked nmos tail
* The pull-ups must hold both outputs near vdd against the latch until ia or ib rises, so
* they are four times the latch nmos; otherwise the latch decides on its own mismatch.
xsb_tail sb cmp_clk gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb_n_a out_a out_b sb gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb_n_b out_b out_a sb gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb_p_a out_a out_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb_p_b out_b out_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb_up_a out_a ia vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsb_up_b out_b ib vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Decision held through the reset phase. out_a falls when inp is above inn. Each side sees
* one inverter in the same state at every reset, because the latch's own gate loads depend on
* the last decision and gave the second stage several mV of hysteresis.
xbuf_a vdd gnd out_a set trim_comparator_inv
xbuf_b vdd gnd out_b clear trim_comparator_inv
xset vdd gnd set q qb trim_comparator_nor2
xhold vdd gnd clear qb q trim_comparator_nor2
xout vdd gnd qb cmp_out trim_comparator_inv

* wire to the trim logic, 10 fF
xcw_out cmp_out gnd cap_cmim w=2.6u l=2.6u

.ends trim_comparator
