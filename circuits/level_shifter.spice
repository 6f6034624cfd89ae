* level_shifter: CMOS 0 to vdd in, U-level pair out

.subckt level_shifter vcc vdd gnd vbt in outp outn

* switch gate drive
* b follows in through an always-on pass gate and a is its inverse, one stage each, so the
* switch gates cross within 15 ps. Both gates sit below cs + Vt near the crossing, which
* lets cs dip for a moment at each edge.
xn_follow b vdd in gnd sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp_follow b gnd in vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn_a a in gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_a a in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* current switch on a 300 uA tail
* 8 um keeps cs at 0.36 V or more at slow_cold, 37 uA/um near VGS 0.68 V in tables/nmos_gmid.csv
* 3 um on vbt: 300 uA
xn_switchn en b cs gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn_switchp ep a cs gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn_tail cs vbt gnd gnd sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* neutralisation
* Each emitter node is tied to the opposite gate through half a switch of overlap capacitance,
* which cancels the Cgd kick of its own switch. Without it the off emitter spikes to 1.6 V at fast.
xn_neutraln en a en gnd sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xn_neutralp ep b ep gnd sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u

* bleeders
* 15 uA keeps the off cascode conducting, which holds its emitter near VBE below vb
* instead of letting it float up past the 1.32 V limit of the switch.
xn_bleedn en vbt gnd gnd sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_bleedp ep vbt gnd gnd sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* npn13G2 cascode and loads
* 0.3 mA is near 200 GHz fT in tables/npn13g2_ft.csv. The emitter moves only 80 mV between on and off,
* so little charge is moved at the switch drains, and the thin-oxide switches never see vcc.
* 0.95 kOhm of rppd sets the low level 0.3 V below vcc.
xq_n outn vb en gnd npn13G2 Nx=1
xq_p outp vb ep gnd npn13G2 Nx=1
xr_n vcc outn gnd rppd w=1u l=3.4u
xr_p vcc outp gnd rppd w=1u l=3.4u

* cascode base at two VBE plus 0.35 V, 25 uA
* vb follows VBE rather than vcc. The off emitter then sits near VBE + 0.35 V, under 1.32 V at fast,
* while the off npn keeps VCE under 1.6 V at slow_cold.
xr_feed vcc vb gnd rppd w=0.5u l=50u
xq_diode1 vb vb diode gnd npn13G2 Nx=1
xq_diode2 diode diode offset gnd npn13G2 Nx=1
xr_offset offset gnd gnd rppd w=0.5u l=26u
xc_vb vb gnd cap_cmim w=8u l=8u

* wire, 15 fF a side
xcw_outp outp gnd cap_cmim w=3.1u l=3.1u
xcw_outn outn gnd cap_cmim w=3.1u l=3.1u
.ends level_shifter
