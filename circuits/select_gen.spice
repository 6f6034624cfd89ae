* select_gen: one-hot window selects and the 1 GHz flop clocks

* pass-gate flop on the rising edge of ck, sa = d' and sb = d
.subckt select_gen_flop vdd gnd d ck ckb sa sb
* pmos twice nmos: 173 against 352 uA/um at 1.2 V in tables/pmos_gmid.csv and tables/nmos_gmid.csv

* master, open while ck is low, 1 um inverters for the slave and drivers behind
xn_mpass ma ckb d gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_mpass ma ck d vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_minv mo ma gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_minv mo ma vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_mtrue mt mo gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_mtrue mt mo vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_mhold ma ck mt gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_mhold ma ckb mt vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, open while ck is high, one pass gate a side
* The keeper is a weak cross-coupled pair that the 1 um pass gates overdrive.
xn_spassa sa ck mo gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_spassa sa ckb mo vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_spassb sb ck mt gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_spassb sb ckb mt vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_skeepa sa sb gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_skeepa sa sb vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn_skeepb sb sa gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_skeepb sb sa vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends select_gen_flop

.subckt select_gen vdd gnd clk250 clk1g sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb
* pmos twice nmos: 173 against 352 uA/um at 1.2 V in tables/pmos_gmid.csv and tables/nmos_gmid.csv

* select flop clock, rising on the clk1g falling edge, five flops at about FO4
xn_ckf ckf clk1g gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_ckf ckf clk1g vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_ckfb ckfb ckf gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_ckfb ckfb ckf vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* q1 samples clk250
* clk250 only moves on clk1g rising edges, 0.5 ns away from any sample, so no divider is needed.
xflop_q1 vdd gnd clk250 ckf ckfb q1_sa q1_sb select_gen_flop
xn_q1 q1 q1_sa gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_q1 q1 q1_sa vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_q1b q1b q1_sb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_q1b q1b q1_sb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_clk250b clk250b clk250 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_clk250b clk250b clk250 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decode ahead of the select flops
* At a sample edge q1 still holds the last sample, which is q2 after the edge, and clk250 is
* the new q1. Decoding before the flops keeps the gates out of the clock to select path.
* NOR pmos at four times nmos, two in series
xn_decode0a next0 clk250b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_decode0b next0 q1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_decode0a next0 clk250b decode0_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_decode0b decode0_stack q1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_decode1a next1 clk250b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_decode1b next1 q1b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_decode1a next1 clk250b decode1_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_decode1b decode1_stack q1b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_decode2a next2 clk250 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_decode2b next2 q1b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_decode2a next2 clk250 decode2_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_decode2b decode2_stack q1b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_decode3a next3 clk250 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_decode3b next3 q1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_decode3a next3 clk250 decode3_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_decode3b decode3_stack q1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* select flops
xflop_sel0 vdd gnd next0 ckf ckfb sa0 sb0 select_gen_flop
xflop_sel1 vdd gnd next1 ckf ckfb sa1 sb1 select_gen_flop
xflop_sel2 vdd gnd next2 ckf ckfb sa2 sb2 select_gen_flop
xflop_sel3 vdd gnd next3 ckf ckfb sa3 sb3 select_gen_flop

* select drivers, 150 fF of wire and 32 pass gates (50 fF) each, FO 4 then 5
xn_pre0 pre0 sb0 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_pre0 pre0 sb0 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_sel0 sel0 pre0 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp_sel0 sel0 pre0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn_preb0 preb0 sa0 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_preb0 preb0 sa0 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_selb0 selb0 preb0 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp_selb0 selb0 preb0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn_pre1 pre1 sb1 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_pre1 pre1 sb1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_sel1 sel1 pre1 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp_sel1 sel1 pre1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn_preb1 preb1 sa1 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_preb1 preb1 sa1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_selb1 selb1 preb1 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp_selb1 selb1 preb1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn_pre2 pre2 sb2 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_pre2 pre2 sb2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_sel2 sel2 pre2 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp_sel2 sel2 pre2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn_preb2 preb2 sa2 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_preb2 preb2 sa2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_selb2 selb2 preb2 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp_selb2 selb2 preb2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn_pre3 pre3 sb3 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_pre3 pre3 sb3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_sel3 sel3 pre3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp_sel3 sel3 pre3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn_preb3 preb3 sa3 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_preb3 preb3 sa3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_selb3 selb3 preb3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp_selb3 selb3 preb3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* flop clock drivers, 150 fF of wire, 32 flops at 4 fF and one level_shifter each
* ck1b takes two stages and ck1bb three at lower fanout, so both land within 10 ps.
* The final stage runs at FO 4, which keeps the clock under 0.21 ns from clk1g at slow.
xn_ck1 ck1i clk1g gnd gnd sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp_ck1 ck1i clk1g vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn_ck1b ck1b ck1i gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xp_ck1b ck1b ck1i vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xn_ck2 ck2i clk1g gnd gnd sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xp_ck2 ck2i clk1g vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn_ck3 ck3i ck2i gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp_ck3 ck3i ck2i vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xn_ck1bb ck1bb ck3i gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xp_ck1bb ck1bb ck3i vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* cross-coupled pair pulls the two clock edges together
xn_align1 ck1b ck1bb gnd gnd sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp_align1 ck1b ck1bb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xn_align2 ck1bb ck1b gnd gnd sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp_align2 ck1bb ck1b vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* wire, 150 fF a line
xcw_sel0 sel0 gnd cap_cmim w=10u l=10u
xcw_sel1 sel1 gnd cap_cmim w=10u l=10u
xcw_sel2 sel2 gnd cap_cmim w=10u l=10u
xcw_sel3 sel3 gnd cap_cmim w=10u l=10u
xcw_selb0 selb0 gnd cap_cmim w=10u l=10u
xcw_selb1 selb1 gnd cap_cmim w=10u l=10u
xcw_selb2 selb2 gnd cap_cmim w=10u l=10u
xcw_selb3 selb3 gnd cap_cmim w=10u l=10u
xcw_ck1b ck1b gnd cap_cmim w=10u l=10u
xcw_ck1bb ck1bb gnd cap_cmim w=10u l=10u
.ends select_gen
