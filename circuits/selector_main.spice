* selector_main: main-tap msb and lsb selectors with their own window clocks

.subckt selector_main vcc gnd vbt ck0p ck0n ck90p ck90n
+ mi0p mi0n mi1p mi1n mi2p mi2n mi3p mi3n li0p li0n li1p li1n li2p li2n li3p li3n
+ moutp moutn loutp loutn

xwindows vcc gnd vbt ck0p ck0n ck90p ck90n w0 w1 w2 w3 selector_main_windows

* msb: 4.5 mA on Nx=2 for the Nx=5 output pair, at the side taps' 2.3 mA per Nx. Its inputs are
* L lines, which our own latch drives, so its dividers can draw 80 uA to halve the base-current
* error at 110 C.
xmsb vcc gnd vbt mi0p mi0n mi1p mi1n mi2p mi2n mi3p mi3n w0 w1 w2 w3 moutp moutn selector_main_mux
+ nx=2 wtail=40u ngtail=4 astail=10.6p adtail=7.6p pstail=62.1u pdtail=41.5u wload=6u lload=1.18u lcm=1.90u
+ ls=9.57u lg=51.4u wc=11.55u

* lsb: the side-tap selector
xlsb vcc gnd vbt li0p li0n li1p li1n li2p li2n li3p li3n w0 w1 w2 w3 loutp loutn selector_main_mux
+ nx=1 wtail=20u ngtail=2 astail=6.8p adtail=3.8p pstail=41.4u pdtail=20.8u wload=3u lload=1.15u lcm=1.87u
+ ls=19.4u lg=103.1u wc=8.2u

.ends selector_main

* Window clocks, a copy of the generator in clock_buffer
* The followers carry a load of 14 lower-stage bases that the main tap does not have,
* so that these windows keep the timing of the side taps' windows.
.subckt selector_main_windows vcc gnd vbt ck0p ck0n ck90p ck90n w0 w1 w2 w3

* phase followers, 0.4 mA
xe0p vcc gnd vbt ck0p e0p selector_main_follower wt=4u rw=1u rl=5.05u
xe0n vcc gnd vbt ck0n e0n selector_main_follower wt=4u rw=1u rl=5.05u
xe90p vcc gnd vbt ck90p e90p selector_main_follower wt=4u rw=1u rl=5.05u
xe90n vcc gnd vbt ck90n e90n selector_main_follower wt=4u rw=1u rl=5.05u

* cascode bias, 0.29 V below vcc
xrcascode vcc cascode gnd rppd w=1u l=5.2u
xrcascodedrop cascode cascodetail gnd rppd w=1u l=25u
xmcascode cascodetail vbt gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xccascode vcc cascode cap_cmim w=15u l=15u

* summing pairs: load j takes 0.6 mA while phase j is low and 0.6 mA while phase j+3 is low
xqs0a n0a e0n tail0a gnd npn13G2 Nx=1
xqs0b n0b e0p tail0a gnd npn13G2 Nx=1
xqc0a l0 cascode n0a gnd npn13G2 Nx=1
xqc0b l2 cascode n0b gnd npn13G2 Nx=1
xmt0a tail0a vbt gnd gnd sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xqs1a n1a e0n tail0b gnd npn13G2 Nx=1
xqs1b n1b e0p tail0b gnd npn13G2 Nx=1
xqc1a l1 cascode n1a gnd npn13G2 Nx=1
xqc1b l3 cascode n1b gnd npn13G2 Nx=1
xmt0b tail0b vbt gnd gnd sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xqs2a n2a e90n tail90a gnd npn13G2 Nx=1
xqs2b n2b e90p tail90a gnd npn13G2 Nx=1
xqc2a l1 cascode n2a gnd npn13G2 Nx=1
xqc2b l3 cascode n2b gnd npn13G2 Nx=1
xmt90a tail90a vbt gnd gnd sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xqs3a n3a e90n tail90b gnd npn13G2 Nx=1
xqs3b n3b e90p tail90b gnd npn13G2 Nx=1
xqc3a l2 cascode n3a gnd npn13G2 Nx=1
xqc3b l0 cascode n3b gnd npn13G2 Nx=1
xmt90b tail90b vbt gnd gnd sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* window loads, 410 ohm for a 0.275 V step
xrl0 vcc l0 gnd rppd w=2u l=2.89u
xrl1 vcc l1 gnd rppd w=2u l=2.89u
xrl2 vcc l2 gnd rppd w=2u l=2.89u
xrl3 vcc l3 gnd rppd w=2u l=2.89u

* window followers, 1 mA
xw0 vcc gnd vbt l0 w0 selector_main_follower wt=10u rw=2u rl=3.97u
xw1 vcc gnd vbt l1 w1 selector_main_follower wt=10u rw=2u rl=3.97u
xw2 vcc gnd vbt l2 w2 selector_main_follower wt=10u rw=2u rl=3.97u
xw3 vcc gnd vbt l3 w3 selector_main_follower wt=10u rw=2u rl=3.97u

* wire to the two selectors, and 108 fF in place of the missing bases
xcw_w0 w0 gnd cap_cmim w=3.65u l=3.65u
xcw_w1 w1 gnd cap_cmim w=3.65u l=3.65u
xcw_w2 w2 gnd cap_cmim w=3.65u l=3.65u
xcw_w3 w3 gnd cap_cmim w=3.65u l=3.65u
xcb_w0 w0 gnd cap_cmim w=8.5u l=8.5u
xcb_w1 w1 gnd cap_cmim w=8.5u l=8.5u
xcb_w2 w2 gnd cap_cmim w=8.5u l=8.5u
xcb_w3 w3 gnd cap_cmim w=8.5u l=8.5u

.ends selector_main_windows

* Emitter follower, U level in, E level out
* The series rppd drops 0.55 V so that the tail's drain stays below 1.32 V at the fast corner.
.subckt selector_main_follower vcc gnd vbt in out wt=3u rw=1u rl=6.8u
xq vcc in out gnd npn13G2 Nx=1
xr out drain gnd rppd w={rw} l={rl}
xmt drain vbt gnd gnd sg13_lv_nmos w={wt} l=0.5u ng=1 as={wt*0.34e-6} ad={wt*0.34e-6} ps={2*(wt+0.34e-6)} pd={2*(wt+0.34e-6)}
.ends selector_main_follower

* One selector with P-level output, as in selector, sized by its tap
.subckt selector_main_mux vcc gnd vbt i0p i0n i1p i1n i2p i2n i3p i3n w0 w1 w2 w3 outp outn
+ nx=1 wtail=20u ngtail=2 astail=6.8p adtail=3.8p pstail=41.4u pdtail=20.8u wload=3u lload=1.15u lcm=1.87u
+ ls=19.4u lg=103.1u wc=8.2u

* input level shift
xs0p i0p b0p gnd selector_main_shift ls={ls} lg={lg} wc={wc}
xs0n i0n b0n gnd selector_main_shift ls={ls} lg={lg} wc={wc}
xs1p i1p b1p gnd selector_main_shift ls={ls} lg={lg} wc={wc}
xs1n i1n b1n gnd selector_main_shift ls={ls} lg={lg} wc={wc}
xs2p i2p b2p gnd selector_main_shift ls={ls} lg={lg} wc={wc}
xs2n i2n b2n gnd selector_main_shift ls={ls} lg={lg} wc={wc}
xs3p i3p b3p gnd selector_main_shift ls={ls} lg={lg} wc={wc}
xs3n i3n b3n gnd selector_main_shift ls={ls} lg={lg} wc={wc}

* data pairs
xu0p outn b0p e0 gnd npn13G2 Nx={nx}
xu0n outp b0n e0 gnd npn13G2 Nx={nx}
xu1p outn b1p e1 gnd npn13G2 Nx={nx}
xu1n outp b1n e1 gnd npn13G2 Nx={nx}
xu2p outn b2p e2 gnd npn13G2 Nx={nx}
xu2n outp b2n e2 gnd npn13G2 Nx={nx}
xu3p outn b3p e3 gnd npn13G2 Nx={nx}
xu3n outp b3n e3 gnd npn13G2 Nx={nx}

* window stage
xw0 e0 w0 tail gnd npn13G2 Nx={nx}
xw1 e1 w1 tail gnd npn13G2 Nx={nx}
xw2 e2 w2 tail gnd npn13G2 Nx={nx}
xw3 e3 w3 tail gnd npn13G2 Nx={nx}

xtail tail vbt gnd gnd sg13_lv_nmos w={wtail} l=0.5u ng={ngtail} as={astail} ad={adtail} ps={pstail} pd={pdtail}

* loads
xrcm vcc cm gnd rppd w={wload} l={lcm}
xrlp cm outp gnd rppd w={wload} l={lload}
xrln cm outn gnd rppd w={wload} l={lload}

xcw_p outp gnd cap_cmim w=3.65u l=3.65u
xcw_n outn gnd cap_cmim w=3.65u l=3.65u

.ends selector_main_mux

* Input divider, 16 % of the pin voltage, as in selector
.subckt selector_main_shift pin base gnd ls=19.4u lg=103.1u wc=8.2u
xrs pin base gnd rppd w=0.5u l={ls}
xcs base pin cap_cmim w={wc} l={wc}
xrg base gnd gnd rppd w=0.5u l={lg}
.ends selector_main_shift
