* tap_output: msb and lsb output pairs of one FIR tap

.subckt tap_output vcc gnd mp mn lp ln padp padn tm tl nx=4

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

.ends tap_output
