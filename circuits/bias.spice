* bias: reference mirror for the CML tails and the tail_dac reference

.subckt bias vcc vdd gnd iref swing vbt vbd

* 100 uA reference at the W and L of every CML tail
* VGS 0.87 V at 100 uA/um in tables/nmos_gmid.csv
xref iref iref gnd gnd sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbt line, filtered and decoupled against tail kickback
* 2.4 pF against about 0.5 pF of tail gate on the line
xrvbt iref vbt gnd rppd w=0.5u l=4u
xcvbt vbt gnd cap_cmim w=40u l=40u
xcw_vbt vbt gnd cap_cmim w=8u l=8u

* The copy is cascoded to the reference's own VGS, because at the 0.5 V that a
* pmos load leaves it would run 5 to 11% low.
xcopy ncopy iref gnd gnd sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 5 uA/um, VGS 0.77 V in tables/hv_nmos_gmid.csv
xcas pb vcs ncopy gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=4.2p ad=3.8p ps=22.36u pd=20.76u

* cascode gate, a replica stack fed from the pmos mirror; the resistor starts it up
xstack vcs pb vcc vcc sg13_hv_pmos w=1u l=1u m=30 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstart vcc vcs gnd rppd w=0.5u l=100u
xcs_hv vcs vcs ncs gnd sg13_hv_nmos w=20u l=0.45u ng=2 as=4.2p ad=3.8p ps=22.36u pd=20.76u
xcs_lv ncs ncs gnd gnd sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xccs vcs gnd cap_cmim w=10u l=10u

* 30 hv pmos units of 3.3 uA at vcc, the unit of every tail_dac mirror
xpb pb pb vcc vcc sg13_hv_pmos w=1u l=1u m=30 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 9 units always, 6 more steered to gnd when swing is high (60%)
xpfix vbd pb vcc vcc sg13_hv_pmos w=1u l=1u m=9 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsw nsw pb vcc vcc sg13_hv_pmos w=1u l=1u m=6 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_p swingb swing vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xinv_n swingb swing gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpass nsw swingb vbd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdump nsw swing gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbd diode
* 100 units of 0.5 uA, the same unit as the tail_dac references
xdiode vbd vbd gnd gnd sg13_lv_nmos w=0.3u l=6u m=100 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcvbd vbd gnd cap_cmim w=20u l=20u
xcw_vbd vbd gnd cap_cmim w=6u l=6u

.ends bias
