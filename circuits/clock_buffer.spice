* clock_buffer: window clocks, retiming clocks and framing selects of the CML 4:1

* CML latch, transparent while ckp is above ckn
* Tails carry 100 uA per um of W at L = 0.5 um (VGS 0.87 V in tables/nmos_gmid.csv), and
* the loads give about 0.3 V of swing at that current.
.subckt clock_buffer_latch vcc gnd vbt dp dn ckp ckn qp qn wt=3u rw=1u rl=3.3u
xrp vcc qp gnd rppd w={rw} l={rl}
xrn vcc qn gnd rppd w={rw} l={rl}
xqd1 qn dp sample gnd npn13G2 Nx=1
xqd2 qp dn sample gnd npn13G2 Nx=1
xqh1 qn qp hold gnd npn13G2 Nx=1
xqh2 qp qn hold gnd npn13G2 Nx=1
xqc1 sample ckp tail gnd npn13G2 Nx=1
xqc2 hold ckn tail gnd npn13G2 Nx=1
xmt tail vbt gnd gnd sg13_lv_nmos w={wt} l=0.5u ng=1 as={wt*0.34e-6} ad={wt*0.34e-6} ps={2*(wt+0.34e-6)} pd={2*(wt+0.34e-6)}
.ends clock_buffer_latch

* flip-flop on the rising edge of ckp - ckn
.subckt clock_buffer_flop vcc gnd vbt dp dn ckp ckn qp qn wt=3u rw=1u rl=3.3u
xmaster vcc gnd vbt dp dn ckn ckp mp mn clock_buffer_latch wt={wt} rw={rw} rl={rl}
xslave vcc gnd vbt mp mn ckp ckn qp qn clock_buffer_latch wt={wt} rw={rw} rl={rl}
.ends clock_buffer_flop

* emitter follower, U level in, E level out
* The rppd above the tail drops 0.55 to 0.65 V, so that the tail's drain stays under 1.32 V
* with vcc at 2.625 V and VBE at its 110 C value.
.subckt clock_buffer_follower vcc gnd vbt in out wt=3u rw=1u rl=6.8u
xq vcc in out gnd npn13G2 Nx=1
xr out drain gnd rppd w={rw} l={rl}
xmt drain vbt gnd gnd sg13_lv_nmos w={wt} l=0.5u ng=1 as={wt*0.34e-6} ad={wt*0.34e-6} ps={2*(wt+0.34e-6)} pd={2*(wt+0.34e-6)}
.ends clock_buffer_follower

.subckt clock_buffer vcc gnd vbt ck0p ck0n ck90p ck90n c1gp c1gn w0 w1 w2 w3 kp0 kn0 kp90 kn90
+ f1p0 f1n0 f2p0 f2n0 f1p1 f1n1 f2p1 f2n1 f1p2 f1n2 f2p2 f2n2 f1p3 f1n3 f2p3 f2n3 wl0 wl1 wl2 wl3

* ---- window clock generator, copied into selector_main without the latch followers ----
* It uses only kit devices and the nets vcc, gnd, vbt, ck0p, ck0n, ck90p, ck90n, w0 to w3 and wl0 to wl3.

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
* The loads are low for speed: each load node carries two follower bases and two cascode
* collectors, and with 0.6 mA into 333 ohm its rise took 30 ps at slow.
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

* selector window followers, 1.5 mA (337 GHz fT) for eight selector bases and 30 fF of wire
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
xcw_w0 w0 gnd cap_cmim w=4.47u l=4.47u
xcw_w1 w1 gnd cap_cmim w=4.47u l=4.47u
xcw_w2 w2 gnd cap_cmim w=4.47u l=4.47u
xcw_w3 w3 gnd cap_cmim w=4.47u l=4.47u

* latch window followers, 1 mA (308 GHz fT) for eight latch bases and 30 fF of wire, 550 ohm above the tail
xqv0 vcc l0 wl0 gnd npn13G2 Nx=1
xrv0 wl0 dv0 gnd rppd w=2u l=3.97u
xmv0 dv0 vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqv1 vcc l1 wl1 gnd npn13G2 Nx=1
xrv1 wl1 dv1 gnd rppd w=2u l=3.97u
xmv1 dv1 vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqv2 vcc l2 wl2 gnd npn13G2 Nx=1
xrv2 wl2 dv2 gnd rppd w=2u l=3.97u
xmv2 dv2 vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqv3 vcc l3 wl3 gnd npn13G2 Nx=1
xrv3 wl3 dv3 gnd rppd w=2u l=3.97u
xmv3 dv3 vbt gnd gnd sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcw_wl0 wl0 gnd cap_cmim w=4.47u l=4.47u
xcw_wl1 wl1 gnd cap_cmim w=4.47u l=4.47u
xcw_wl2 wl2 gnd cap_cmim w=4.47u l=4.47u
xcw_wl3 wl3 gnd cap_cmim w=4.47u l=4.47u

* ---- end of window clock generator ----

* retiming clocks, 0.3 mA then 0.4 mA (202 and 225 GHz fT in tables/npn13g2_ft.csv)
* Both stages take U-level bases, so their emitters sit one VBE under vcc and the tails
* hang below a 0.65 V rppd. The second stage holds kp about 10 ps behind the window
* clocks, so that D, launched on kp, moves near the middle of its window.
xqk0p ku0n ck0p ek0 gnd npn13G2 Nx=1
xqk0n ku0p ck0n ek0 gnd npn13G2 Nx=1
xrk0 ek0 tailk0 gnd rppd w=1u l=8.1u
xmk0 tailk0 vbt gnd gnd sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrk0p vcc ku0p gnd rppd w=1u l=3.28u
xrk0n vcc ku0n gnd rppd w=1u l=3.28u
xqx0p kx0n ku0p ex0 gnd npn13G2 Nx=1
xqx0n kx0p ku0n ex0 gnd npn13G2 Nx=1
xrx0 ex0 tailx0 gnd rppd w=1u l=6u
xmx0 tailx0 vbt gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrx0p vcc kx0p gnd rppd w=1u l=2.39u
xrx0n vcc kx0n gnd rppd w=1u l=2.39u

xqk90p ku90n ck90p ek90 gnd npn13G2 Nx=1
xqk90n ku90p ck90n ek90 gnd npn13G2 Nx=1
xrk90 ek90 tailk90 gnd rppd w=1u l=8.1u
xmk90 tailk90 vbt gnd gnd sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrk90p vcc ku90p gnd rppd w=1u l=3.28u
xrk90n vcc ku90n gnd rppd w=1u l=3.28u
xqx90p kx90n ku90p ex90 gnd npn13G2 Nx=1
xqx90n kx90p ku90n ex90 gnd npn13G2 Nx=1
xrx90 ex90 tailx90 gnd rppd w=1u l=6u
xmx90 tailx90 vbt gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrx90p vcc kx90p gnd rppd w=1u l=2.39u
xrx90n vcc kx90n gnd rppd w=1u l=2.39u

* retiming clock followers, 0.8 mA (290 GHz fT) for eight mux4_cml clock bases, the framing flops and the wire
xkp0 vcc gnd vbt kx0p kp0 clock_buffer_follower wt=8u rw=2u rl=5.04u
xkn0 vcc gnd vbt kx0n kn0 clock_buffer_follower wt=8u rw=2u rl=5.04u
xkp90 vcc gnd vbt kx90p kp90 clock_buffer_follower wt=8u rw=2u rl=5.04u
xkn90 vcc gnd vbt kx90n kn90 clock_buffer_follower wt=8u rw=2u rl=5.04u
xcw_kp0 kp0 gnd cap_cmim w=5.15u l=5.15u
xcw_kn0 kn0 gnd cap_cmim w=5.15u l=5.15u
xcw_kp90 kp90 gnd cap_cmim w=5.15u l=5.15u
xcw_kn90 kn90 gnd cap_cmim w=5.15u l=5.15u

* framing selects
* c1g is sampled on phase 1 first. Its edges come 100 to 300 ps after those of ck0p, which
* is clear of the phase 1 edges at 62.5 and 312.5 ps, while phase 3 (187.5 ps) would
* sample in the middle of that range. 0.2 mA (150 GHz fT at VCE 0.5 V) is enough at 1 GHz.
xframe vcc gnd vbt c1gp c1gn kp90 kn90 sp sn clock_buffer_flop wt=2u rw=0.5u rl=2.4u

* line 0 on phase 3, then a chain on phases 0, 1 and 2
* 0.5 mA (236 GHz fT at VCE 0.5 V) chain flops settle well inside the 62.5 ps from one phase to the next
xf1l0 vcc gnd vbt sp sn kn90 kp90 g1p0 g1n0 clock_buffer_flop wt=5u rw=1u rl=1.7u
xf1l1 vcc gnd vbt g1p0 g1n0 kp0 kn0 g1p1 g1n1 clock_buffer_flop wt=5u rw=1u rl=1.7u
xf1l2 vcc gnd vbt g1p1 g1n1 kp90 kn90 g1p2 g1n2 clock_buffer_flop wt=5u rw=1u rl=1.7u
xf1l3 vcc gnd vbt g1p2 g1n2 kn0 kp0 g1p3 g1n3 clock_buffer_flop wt=5u rw=1u rl=1.7u

* f2 is f1 one clock later on the same phase
xf2l0 vcc gnd vbt g1p0 g1n0 kn90 kp90 g2p0 g2n0 clock_buffer_flop wt=2u rw=0.5u rl=2.4u
xf2l1 vcc gnd vbt g1p1 g1n1 kp0 kn0 g2p1 g2n1 clock_buffer_flop wt=2u rw=0.5u rl=2.4u
xf2l2 vcc gnd vbt g1p2 g1n2 kp90 kn90 g2p2 g2n2 clock_buffer_flop wt=2u rw=0.5u rl=2.4u
xf2l3 vcc gnd vbt g1p3 g1n3 kn0 kp0 g2p3 g2n3 clock_buffer_flop wt=2u rw=0.5u rl=2.4u

* select followers, 0.2 mA for f1 and 0.3 mA for f2, which also clocks the capture flops
xf1p0 vcc gnd vbt g1p0 f1p0 clock_buffer_follower wt=2u rw=0.5u rl=6.05u
xf1n0 vcc gnd vbt g1n0 f1n0 clock_buffer_follower wt=2u rw=0.5u rl=6.05u
xf2p0 vcc gnd vbt g2p0 f2p0 clock_buffer_follower wt=3u rw=1u rl=8.1u
xf2n0 vcc gnd vbt g2n0 f2n0 clock_buffer_follower wt=3u rw=1u rl=8.1u
xf1p1 vcc gnd vbt g1p1 f1p1 clock_buffer_follower wt=2u rw=0.5u rl=6.05u
xf1n1 vcc gnd vbt g1n1 f1n1 clock_buffer_follower wt=2u rw=0.5u rl=6.05u
xf2p1 vcc gnd vbt g2p1 f2p1 clock_buffer_follower wt=3u rw=1u rl=8.1u
xf2n1 vcc gnd vbt g2n1 f2n1 clock_buffer_follower wt=3u rw=1u rl=8.1u
xf1p2 vcc gnd vbt g1p2 f1p2 clock_buffer_follower wt=2u rw=0.5u rl=6.05u
xf1n2 vcc gnd vbt g1n2 f1n2 clock_buffer_follower wt=2u rw=0.5u rl=6.05u
xf2p2 vcc gnd vbt g2p2 f2p2 clock_buffer_follower wt=3u rw=1u rl=8.1u
xf2n2 vcc gnd vbt g2n2 f2n2 clock_buffer_follower wt=3u rw=1u rl=8.1u
xf1p3 vcc gnd vbt g1p3 f1p3 clock_buffer_follower wt=2u rw=0.5u rl=6.05u
xf1n3 vcc gnd vbt g1n3 f1n3 clock_buffer_follower wt=2u rw=0.5u rl=6.05u
xf2p3 vcc gnd vbt g2p3 f2p3 clock_buffer_follower wt=3u rw=1u rl=8.1u
xf2n3 vcc gnd vbt g2n3 f2n3 clock_buffer_follower wt=3u rw=1u rl=8.1u
xcw_f1p0 f1p0 gnd cap_cmim w=4.45u l=4.45u
xcw_f1n0 f1n0 gnd cap_cmim w=4.45u l=4.45u
xcw_f2p0 f2p0 gnd cap_cmim w=4.45u l=4.45u
xcw_f2n0 f2n0 gnd cap_cmim w=4.45u l=4.45u
xcw_f1p1 f1p1 gnd cap_cmim w=4.45u l=4.45u
xcw_f1n1 f1n1 gnd cap_cmim w=4.45u l=4.45u
xcw_f2p1 f2p1 gnd cap_cmim w=4.45u l=4.45u
xcw_f2n1 f2n1 gnd cap_cmim w=4.45u l=4.45u
xcw_f1p2 f1p2 gnd cap_cmim w=4.45u l=4.45u
xcw_f1n2 f1n2 gnd cap_cmim w=4.45u l=4.45u
xcw_f2p2 f2p2 gnd cap_cmim w=4.45u l=4.45u
xcw_f2n2 f2n2 gnd cap_cmim w=4.45u l=4.45u
xcw_f1p3 f1p3 gnd cap_cmim w=4.45u l=4.45u
xcw_f1n3 f1n3 gnd cap_cmim w=4.45u l=4.45u
xcw_f2p3 f2p3 gnd cap_cmim w=4.45u l=4.45u
xcw_f2n3 f2n3 gnd cap_cmim w=4.45u l=4.45u

* bias decoupling
xcvbt vbt gnd cap_cmim w=20u l=20u
.ends clock_buffer
