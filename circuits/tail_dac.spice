* tail_dac: 6-bit tail current DAC with lsb trim

* Gate switch of one segment group: the gate follows ref when sel is high, else gnd.
.subckt tail_dac_switch vdd gnd sel ref gate passes=1
xinv_p selb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xinv_n selb sel gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpass_n ref sel gate gnd sg13_lv_nmos w=0.5u l=0.13u m={passes} as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_p ref selb gate vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclamp gate selb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends tail_dac_switch

* wcas is the msb cascode width in um, about 12 um for each code of the tap's range
* and a multiple of 20 (600 for c(0))
.subckt tail_dac vcc vdd gnd vbd c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 tm tl wcas=600

* msb reference
* The msb line carries twice the lsb's segment gates and cascode, so its reference runs at
* twice the current into twice the diode and capacitors, and both lines follow vbd with one
* time constant at any code. With equal references the msb tail lagged, at slow_cold in the
* short preset 9% low against 2% for the lsb 360 ns after power-up.
* 100 units of 0.5 uA, the unit of the vbd diode; L = 6 um keeps DIBL out of the copy
xref_m nm vbd gnd gnd sg13_lv_nmos w=0.3u l=6u m=100 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* 1 uA/um, VGS 0.65 V in tables/hv_nmos_gmid.csv, so nm sits near the vbd diode's own VDS
xshield_m pm vdd nm gnd sg13_hv_nmos w=50u l=0.45u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
* 3.3 uA units, 15 in, 32 out, for 107 uA into the four-unit diode
xpm pm pm vcc vcc sg13_hv_pmos w=1u l=1u m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpm_out vcas_m pm vcc vcc sg13_hv_pmos w=1u l=1u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The reference diode stands under a replica of the msb cascode at its code-50
* density, so the segments and the diode see the same VDS at any swing or trim.
* 21 uA/um against 18 uA/um in the cascode, which runs at a lower VDS. Two copies of the
* lsb's device, since one 5 um device sat 40 mV higher and ran the msb tail 1.5% high.
xrep_m vcas_m vcas_m vgm gnd sg13_hv_nmos w=2.5u l=0.45u m=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* four segment units at 13.3 uA/um, VGS 0.49 V, gm/ID 8.7 in tables/nmos_gmid.csv
xdiode_m vgm vgm gnd gnd sg13_lv_nmos w=2u l=0.5u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcvgm vgm gnd cap_cmim w=15u l=30u
xcvcas_m vcas_m gnd cap_cmim w=15u l=30u

* lsb reference, 92 + t units, so t = 8 matches the msb side
xref_l nl vbd gnd gnd sg13_lv_nmos w=0.3u l=6u m=92 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xst0 vdd gnd t0 vbd gt0 tail_dac_switch
xst1 vdd gnd t1 vbd gt1 tail_dac_switch
xst2 vdd gnd t2 vbd gt2 tail_dac_switch
xst3 vdd gnd t3 vbd gt3 tail_dac_switch
xst4 vdd gnd t4 vbd gt4 tail_dac_switch
xtrim0 nl gt0 gnd gnd sg13_lv_nmos w=0.3u l=6u m=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtrim1 nl gt1 gnd gnd sg13_lv_nmos w=0.3u l=6u m=2 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtrim2 nl gt2 gnd gnd sg13_lv_nmos w=0.3u l=6u m=4 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtrim3 nl gt3 gnd gnd sg13_lv_nmos w=0.3u l=6u m=8 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtrim4 nl gt4 gnd gnd sg13_lv_nmos w=0.3u l=6u m=16 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xshield_l pl vdd nl gnd sg13_hv_nmos w=50u l=0.45u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xpl pl pl vcc vcc sg13_hv_pmos w=1u l=1u m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpl_out vcas_l pl vcc vcc sg13_hv_pmos w=1u l=1u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrep_l vcas_l vcas_l vgl gnd sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xdiode_l vgl vgl gnd gnd sg13_lv_nmos w=2u l=0.5u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcvgl vgl gnd cap_cmim w=15u l=15u
xcvcas_l vcas_l gnd cap_cmim w=15u l=15u

* code switches
* One 0.5 um pass per 32 segment units. At slow_cold a single pass is about 35 kohm with its
* gate line near 0.5 V, and the 2.6 pF of msb bit 5 settled with 89 ns behind it.
xsm0 vdd gnd c0 vgm gm0 tail_dac_switch passes=1
xsm1 vdd gnd c1 vgm gm1 tail_dac_switch passes=1
xsm2 vdd gnd c2 vgm gm2 tail_dac_switch passes=1
xsm3 vdd gnd c3 vgm gm3 tail_dac_switch passes=2
xsm4 vdd gnd c4 vgm gm4 tail_dac_switch passes=4
xsm5 vdd gnd c5 vgm gm5 tail_dac_switch passes=8
xsl0 vdd gnd c0 vgl gl0 tail_dac_switch passes=1
xsl1 vdd gnd c1 vgl gl1 tail_dac_switch passes=1
xsl2 vdd gnd c2 vgl gl2 tail_dac_switch passes=1
xsl3 vdd gnd c3 vgl gl3 tail_dac_switch passes=1
xsl4 vdd gnd c4 vgl gl4 tail_dac_switch passes=2
xsl5 vdd gnd c5 vgl gl5 tail_dac_switch passes=4

* msb segments
* 8 units of 26.7 uA (13.3 uA/um) make the 213 uA msb share of a code
xum0 sm gm0 gnd gnd sg13_lv_nmos w=2u l=0.5u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xum1 sm gm1 gnd gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xum2 sm gm2 gnd gnd sg13_lv_nmos w=2u l=0.5u m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xum3 sm gm3 gnd gnd sg13_lv_nmos w=2u l=0.5u m=64 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xum4 sm gm4 gnd gnd sg13_lv_nmos w=2u l=0.5u m=128 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xum5 sm gm5 gnd gnd sg13_lv_nmos w=2u l=0.5u m=256 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* lsb segments
* 4 units a code for the 107 uA lsb share
xul0 sl gl0 gnd gnd sg13_lv_nmos w=2u l=0.5u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xul1 sl gl1 gnd gnd sg13_lv_nmos w=2u l=0.5u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xul2 sl gl2 gnd gnd sg13_lv_nmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xul3 sl gl3 gnd gnd sg13_lv_nmos w=2u l=0.5u m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xul4 sl gl4 gnd gnd sg13_lv_nmos w=2u l=0.5u m=64 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xul5 sl gl5 gnd gnd sg13_lv_nmos w=2u l=0.5u m=128 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The tails sit near 1 V and float higher at code 0, so hv cascodes keep
* the lv segments under 1.32 V.
* 18 uA/um at the top code of the tap, VGS 0.94 V in tables/hv_nmos_gmid.csv
xcas_m tm vcas_m sm gnd sg13_hv_nmos w={wcas*1u} l=0.45u ng={wcas/10} as={wcas*1.17e-13} ad={wcas*1.14e-13} ps={wcas*1.07e-6} pd={wcas*1.04e-6}
xcas_l tl vcas_l sl gnd sg13_hv_nmos w={wcas*0.5u} l=0.45u ng={wcas/20} as={wcas*0.6e-13} ad={wcas*0.57e-13} ps={wcas*0.55e-6} pd={wcas*0.52e-6}

* emitter runs to the output pairs, 20 fF
xcw_tm tm gnd cap_cmim w=3.6u l=3.6u
xcw_tl tl gnd cap_cmim w=3.6u l=3.6u

.ends tail_dac
