* selector_main: main-tap msb and lsb selectors with their own window clocks

.subckt selector_main vcc gnd vbt ck0p ck0n ck90p ck90n
+ mi0p mi0n mi1p mi1n mi2p mi2n mi3p mi3n li0p li0n li1p li1n li2p li2n li3p li3n
+ moutp moutn loutp loutn

xwindows vcc gnd vbt ck0p ck0n ck90p ck90n w0 w1 w2 w3 selector_main_windows

* msb: 4.5 mA on Nx=2 for the Nx=4 output pair, at the side taps' 2.3 mA per Nx. Its inputs are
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

* Window clocks, the generator of clock_buffer without its latch followers
* Its followers see only the window devices of the two selectors here and its loads one follower
* base, against eight selectors and two follower bases in clock_buffer. The drawn block adds what
* this schematic leaves out, 27 to 36 fF of track on each window clock and about 14 fF on each load
* with 2.5 fF between neighbouring loads. In benches/blocks/win_tb.py, with clock_buffer loaded as
* in tx_slice, these windows start 0.9 ps ahead to 0.2 ps behind the side taps' windows on the
* extraction (typical, slow, slow_cold and fast), but 4.2 to 6.0 ps ahead on this schematic, which
* has no wiring: benches that run the schematic see the main tap's windows early.
.subckt selector_main_windows vcc gnd vbt ck0p ck0n ck90p ck90n w0 w1 w2 w3

* phase followers, 0.4 mA (225 GHz fT in tables/npn13g2_ft.csv), 1.5 kohm above the tail
xqe0p vcc ck0p e0p gnd npn13G2 Nx=1
xre0p e0p de0p gnd rppd w=1u l=5.53u
xme0p de0p vbt gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqe0n vcc ck0n e0n gnd npn13G2 Nx=1
xre0n e0n de0n gnd rppd w=1u l=5.53u
xme0n de0n vbt gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqe90p vcc ck90p e90p gnd npn13G2 Nx=1
xre90p e90p de90p gnd rppd w=1u l=5.53u
xme90p de90p vbt gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqe90n vcc ck90n e90n gnd npn13G2 Nx=1
xre90n e90n de90n gnd rppd w=1u l=5.53u
xme90n de90n vbt gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode bias, 0.29 V under vcc, with 1.3 V dropped again above its tail
* Without cascodes an off summing device would see two VBE (1.8 V at slow_cold) from an
* idle load at vcc down to its emitter. With the bias both devices of a branch stay near VCB = -0.29 V.
xrcascode vcc cascode gnd rppd w=1u l=5.2u
xrcascodedrop cascode cascodetail gnd rppd w=1u l=25u
xmcascode cascodetail vbt gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xccascode vcc cascode cap_cmim w=15u l=15u

* summing pairs, 1.2 mA (324 GHz fT) each
* Load j takes one tail current while phase j is low and another while phase j+3 is low.
* The loads are as low as in clock_buffer, so that both sets of windows keep one timing.
xqs0a n0a e0n tail0a gnd npn13G2 Nx=1
xqs0b n0b e0p tail0a gnd npn13G2 Nx=1
xqc0a l0 cascode n0a gnd npn13G2 Nx=1
xqc0b l2 cascode n0b gnd npn13G2 Nx=1
xmt0a tail0a vbt gnd gnd sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xqs1a n1a e0n tail0b gnd npn13G2 Nx=1
xqs1b n1b e0p tail0b gnd npn13G2 Nx=1
xqc1a l1 cascode n1a gnd npn13G2 Nx=1
xqc1b l3 cascode n1b gnd npn13G2 Nx=1
xmt0b tail0b vbt gnd gnd sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xqs2a n2a e90n tail90a gnd npn13G2 Nx=1
xqs2b n2b e90p tail90a gnd npn13G2 Nx=1
xqc2a l1 cascode n2a gnd npn13G2 Nx=1
xqc2b l3 cascode n2b gnd npn13G2 Nx=1
xmt90a tail90a vbt gnd gnd sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xqs3a n3a e90n tail90b gnd npn13G2 Nx=1
xqs3b n3b e90p tail90b gnd npn13G2 Nx=1
xqc3a l2 cascode n3a gnd npn13G2 Nx=1
xqc3b l0 cascode n3b gnd npn13G2 Nx=1
xmt90b tail90b vbt gnd gnd sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* window loads, 167 ohm for 0.2 V steps
* 0.2 V still leaves a neighbouring window device 0.25% of the tail at 110 C. The top stays at
* vcc, because the selector tails have only 0.37 V left at slow_cold.
xrl0 vcc l0 gnd rppd w=2u l=1.03u
xrl1 vcc l1 gnd rppd w=2u l=1.03u
xrl2 vcc l2 gnd rppd w=2u l=1.03u
xrl3 vcc l3 gnd rppd w=2u l=1.03u

* window followers, 1.5 mA (337 GHz fT), as in clock_buffer, for both selectors
* A falling window clock slews at the follower's tail current over its load, about 20 mV/ps.
* The 400 ohm above the tail keeps its drain under 1.32 V at vcc 2.625 V and 110 C.
xqw0 vcc l0 w0 gnd npn13G2 Nx=1
xrw0 w0 dw0 gnd rppd w=2u l=2.82u
xmw0 dw0 vbt gnd gnd sg13_lv_nmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xqw1 vcc l1 w1 gnd npn13G2 Nx=1
xrw1 w1 dw1 gnd rppd w=2u l=2.82u
xmw1 dw1 vbt gnd gnd sg13_lv_nmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xqw2 vcc l2 w2 gnd npn13G2 Nx=1
xrw2 w2 dw2 gnd rppd w=2u l=2.82u
xmw2 dw2 vbt gnd gnd sg13_lv_nmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xqw3 vcc l3 w3 gnd npn13G2 Nx=1
xrw3 w3 dw3 gnd rppd w=2u l=2.82u
xmw3 dw3 vbt gnd gnd sg13_lv_nmos w=15u l=0.5u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u

.ends selector_main_windows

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

.ends selector_main_mux

* Input divider, 16 % of the pin voltage
.subckt selector_main_shift pin base gnd ls=19.4u lg=103.1u wc=8.2u
xrs pin base gnd rppd w=0.5u l={ls}
xcs base pin cap_cmim w={wc} l={wc}
xrg base gnd gnd rppd w=0.5u l={lg}
.ends selector_main_shift
