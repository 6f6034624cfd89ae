* tap_output: msb and lsb output pairs of one FIR tap, with neutralisation for the main tap

.subckt tap_output vcc gnd mp mn lp ln padp padn tm tl nx=4
xpairs vcc gnd mp mn lp ln padp padn tm tl tap_output_pairs nx={nx}

* neutralisation, one capacitor from each pair base to the pad opposite its collector
* Each is about its device's base-collector capacitance, which an AC run of npn13G2 at 110 C gives
* as 2.0 fF per Nx at VBC 0 and 2.1 to 2.5 fF per Nx at VBC +0.2 V, where the main tap's outer level
* at slow puts it. Without them a pad's slow approach reached the selector output through that
* capacitance, and the main selector's output on an isolated symbol stayed 10% short of its level
* at slow (doc/failures.md); at twice the size the outputs overshot. cap_cmim at 1.29 um square is
* 2.7 fF (Nx=1), at 1.83 um 5.3 fF (Nx=2) and at 2.58 um 10.4 fF (Nx=4).
xcnmp mp padp cap_cmim w={1.29e-6*sqrt(nx)} l={1.29e-6*sqrt(nx)}
xcnmn mn padn cap_cmim w={1.29e-6*sqrt(nx)} l={1.29e-6*sqrt(nx)}
xcnlp lp padp cap_cmim w={1.29e-6*sqrt(max(1, floor(nx/2)))} l={1.29e-6*sqrt(max(1, floor(nx/2)))}
xcnln ln padn cap_cmim w={1.29e-6*sqrt(max(1, floor(nx/2)))} l={1.29e-6*sqrt(max(1, floor(nx/2)))}

.ends tap_output

* tap_output_pairs: the pairs and their collector run alone, which tx_slice uses for the side taps
* The side selectors settled 1 to 2 ps sooner without neutralisation at typical and slow (sel_tb),
* and the four side taps' 24.2 fF a pad cost 0.5 to 0.6 dB of return loss (rl).
.subckt tap_output_pairs vcc gnd mp mn lp ln padp padn tm tl nx=1

* msb pair, mp high pulls padn down
* nx per instance: about 2.5 mA per Nx at the tap's largest msb current, near the
* 352 GHz peak fT in tables/npn13g2_ft.csv, and 1 for the small side taps
xqmp padn mp tm gnd npn13G2 Nx={nx}
xqmn padp mn tm gnd npn13G2 Nx={nx}

* lsb pair
* half the msb current, so half the emitter size for the same current density
xqlp padn lp tl gnd npn13G2 Nx={max(1, floor(nx/2))}
xqln padp ln tl gnd npn13G2 Nx={max(1, floor(nx/2))}

* collector run to the pad bus, 4 fF a side
xcw_padp padp gnd cap_cmim w=1.6u l=1.6u
xcw_padn padn gnd cap_cmim w=1.6u l=1.6u

.ends tap_output_pairs
