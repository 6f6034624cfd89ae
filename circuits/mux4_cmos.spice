* mux4_cmos: pass-gate 4:1 into a static flop, 250 MHz lines to 1 GHz

.subckt mux4_cmos vdd gnd d0 d1 d2 d3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb q
* pmos twice nmos: 173 against 352 uA/um at 1.2 V in tables/pmos_gmid.csv and tables/nmos_gmid.csv

* pass gates, d k onto m while sel k is high
* Kept small because each sel line carries 32 of them.
xn_pass0 m sel0 d0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_pass0 m selb0 d0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_pass1 m sel1 d1 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_pass1 m selb1 d1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_pass2 m sel2 d2 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_pass2 m selb2 d2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_pass3 m sel3 d3 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_pass3 m selb3 d3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sel k is high from k + 0.5 to k + 1.5 ns, so the ck1b edge at k + 1 ns falls inside window k.
* m feeds the master pass gate directly, which keeps one inverter out of the setup path.

* master, open while ck1b is low
xn_mpass ma ck1bb m gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_mpass ma ck1b m vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_minv mo ma gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_minv mo ma vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_mkeep mf mo gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_mkeep mf mo vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_mhold ma ck1b mf gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_mhold ma ck1bb mf vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, open while ck1b is high
xn_spass sa ck1b mo gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_spass sa ck1bb mo vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_skeep1 so sa gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_skeep1 so sa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_skeep2 sf so gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_skeep2 sf so vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_shold sa ck1bb sf gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_shold sa ck1b sf vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output, one level_shifter input (its switch gate through a pass gate) and 10 fF of wire
xn_q q sa gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_q q sa vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcw_q q gnd cap_cmim w=2.6u l=2.6u
.ends mux4_cmos
