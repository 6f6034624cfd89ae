* selector: quarter-rate 4:1 selector and tap pre-driver

.subckt selector vcc gnd vbt i0p i0n i1p i1n i2p i2n i3p i3n w0 w1 w2 w3 outp outn

* input level shift
xs0p i0p b0p gnd selector_shift
xs0n i0n b0n gnd selector_shift
xs1p i1p b1p gnd selector_shift
xs1n i1n b1n gnd selector_shift
xs2p i2p b2p gnd selector_shift
xs2n i2n b2n gnd selector_shift
xs3p i3p b3p gnd selector_shift
xs3n i3n b3n gnd selector_shift

* data pairs
* 2.3 mA on Nx=1, 294 GHz fT (219 GHz at 110 C) in tables/npn13g2_ft_vce05.csv, since these and
* the window devices run at VCE near 0.5 V. At that VCE the fT falls steeply above 2.5 mA. The
* small emitter node also shortens the current that a pair keeps drawing after its window has passed.
xu0p outn b0p e0 gnd npn13G2 Nx=1
xu0n outp b0n e0 gnd npn13G2 Nx=1
xu1p outn b1p e1 gnd npn13G2 Nx=1
xu1n outp b1n e1 gnd npn13G2 Nx=1
xu2p outn b2p e2 gnd npn13G2 Nx=1
xu2n outp b2n e2 gnd npn13G2 Nx=1
xu3p outn b3p e3 gnd npn13G2 Nx=1
xu3n outp b3n e3 gnd npn13G2 Nx=1

* window stage
xw0 e0 w0 tail gnd npn13G2 Nx=1
xw1 e1 w1 tail gnd npn13G2 Nx=1
xw2 e2 w2 tail gnd npn13G2 Nx=1
xw3 e3 w3 tail gnd npn13G2 Nx=1

* tail, 2.3 mA at its 0.65 V drain
xtail tail vbt gnd gnd sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* loads: 183 ohm common mode for 0.42 V, 122 ohm a side for 0.28 V of swing
xrcm vcc cm gnd rppd w=3u l=1.87u
xrlp cm outp gnd rppd w=3u l=1.15u
xrln cm outn gnd rppd w=3u l=1.15u

* wire to the tap
xcw_p outp gnd cap_cmim w=3.65u l=3.65u
xcw_n outn gnd cap_cmim w=3.65u l=3.65u

.ends selector

* Divider with a speed-up capacitor, which puts the base 12 % of the pin voltage (0.3 V) below
* the pin. With the base at the pin, the on data device would see VBC near 0.75 V against the
* P-level collector and lose most of its fT at 110 C. A larger shift starves the window devices
* instead, since the window clocks follow vcc less one VBE while the base follows the pin: at 16 %
* their VCE fell to 0.44 V at ss, 110 C and vcc 2.625 V, and the selector took 62 ps to settle.
* The pin supplies 40 uA. The capacitor's bottom plate is on the pin, so its parasitic loads the
* driver rather than the base.
.subckt selector_shift pin base gnd
xrs pin base gnd rppd w=0.5u l=14.7u
xcs base pin cap_cmim w=8.2u l=8.2u
xrg base gnd gnd rppd w=0.5u l=107.8u
.ends selector_shift
