* mux4_cml: CML 4:1 of one line, 1 GHz in, one value each 250 ps out

* CML latch, transparent while ckp is above ckn, with its data pair at Nx=nd
* Tails carry 100 uA per um of W at L = 0.5 um (VGS 0.87 V in tables/nmos_gmid.csv), and
* the loads give about 0.3 V of swing at that current.
.subckt mux4_cml_latch vcc gnd vbt dp dn ckp ckn qp qn wt=1u rw=0.5u rl=5.1u nd=1
xrp vcc qp gnd rppd w={rw} l={rl}
xrn vcc qn gnd rppd w={rw} l={rl}
xqd1 qn dp sample gnd npn13G2 Nx={nd}
xqd2 qp dn sample gnd npn13G2 Nx={nd}
xqh1 qn qp hold gnd npn13G2 Nx=1
xqh2 qp qn hold gnd npn13G2 Nx=1
xqc1 sample ckp tail gnd npn13G2 Nx=1
xqc2 hold ckn tail gnd npn13G2 Nx=1
xmt tail vbt gnd gnd sg13_lv_nmos w={wt} l=0.5u ng=1 as={wt*0.34e-6} ad={wt*0.34e-6} ps={2*(wt+0.34e-6)} pd={2*(wt+0.34e-6)}
.ends mux4_cml_latch

* flip-flop on the rising edge of ckp - ckn
.subckt mux4_cml_flop vcc gnd vbt dp dn ckp ckn qp qn wt=1u rw=0.5u rl=5.1u wo=1u rwo=0.5u rlo=5.1u
xmaster vcc gnd vbt dp dn ckn ckp mp mn mux4_cml_latch wt={wt} rw={rw} rl={rl}
xslave vcc gnd vbt mp mn ckp ckn qp qn mux4_cml_latch wt={wo} rw={rwo} rl={rlo}
.ends mux4_cml_flop

* 2:1 select, a while sp is above sn
.subckt mux4_cml_select vcc gnd vbt ap an bp bn sp sn qp qn wt=2u rw=0.5u rl=2.4u
xrp vcc qp gnd rppd w={rw} l={rl}
xrn vcc qn gnd rppd w={rw} l={rl}
xqa1 qn ap upper_a gnd npn13G2 Nx=1
xqa2 qp an upper_a gnd npn13G2 Nx=1
xqb1 qn bp upper_b gnd npn13G2 Nx=1
xqb2 qp bn upper_b gnd npn13G2 Nx=1
xqs1 upper_a sp tail gnd npn13G2 Nx=1
xqs2 upper_b sn tail gnd npn13G2 Nx=1
xmt tail vbt gnd gnd sg13_lv_nmos w={wt} l=0.5u ng=1 as={wt*0.34e-6} ad={wt*0.34e-6} ps={2*(wt+0.34e-6)} pd={2*(wt+0.34e-6)}
.ends mux4_cml_select

* retiming flip-flop on the rising edge of ckp - ckn, with the D line's wire
.subckt mux4_cml_retime vcc gnd vbt dp dn ckp ckn qp qn

* master, 0.3 mA (188 GHz fT in tables/npn13g2_ft_vce05.csv, as its upper pairs run near VCE 0.5 V)
xmaster vcc gnd vbt dp dn ckn ckp mp mn mux4_cml_latch wt=3u rw=1u rl=3.3u

* slave, 2.2 mA into 118 ohm for the same 0.26 V
* D carries three selector inputs with their speed-up dividers, a latch and wire, and its RC
* sets the settling before the c(-3) read. At 1.75 mA into 150 ohm it settled only 3.6 ps ahead
* of that read at slow. The data pair is Nx=2 so that each device runs 1.1 mA, below the fT peak
* at every temperature (292 GHz, 235 GHz at 110 C, in tables/npn13g2_ft_vce05.csv), where fT
* falls fast above 2 mA on Nx=1. The clock pair stays Nx=1 because each kp pair drives eight
* of them, and Nx=2 there gave 1.2 ps less margin at slow.
xslave vcc gnd vbt mp mn ckp ckn qp qn mux4_cml_latch wt=22u rw=4u rl=1.55u nd=2

xcw_outp qp gnd cap_cmim w=4.45u l=4.45u
xcw_outn qn gnd cap_cmim w=4.45u l=4.45u
.ends mux4_cml_retime

.subckt mux4_cml vcc gnd vbt i0p i0n i1p i1n i2p i2n i3p i3n f1p f1n f2p f2n ckp ckn outp outn

* input capture on the rising edge of f2
* All 32 inputs change at one instant, while the four lines read them on clocks 62.5 ps
* apart, so a plain tree would leave about 20 ps for the whole set. Each line takes its own
* copy of the frame instead, at least 240 ps from any input change, and the tree reads only
* the copies. 0.1 mA (94 GHz fT in tables/npn13g2_ft_vce05.csv,
* where the data and hold pairs run) is plenty at 1 GHz.
xcap0 vcc gnd vbt i0p i0n f2p f2n c0p c0n mux4_cml_flop wt=1u rw=0.5u rl=5.1u wo=1u rwo=0.5u rlo=5.1u
xcap1 vcc gnd vbt i1p i1n f2p f2n c1p c1n mux4_cml_flop wt=1u rw=0.5u rl=5.1u wo=1u rwo=0.5u rlo=5.1u
xcap2 vcc gnd vbt i2p i2n f2p f2n c2p c2n mux4_cml_flop wt=1u rw=0.5u rl=5.1u wo=1u rwo=0.5u rlo=5.1u
xcap3 vcc gnd vbt i3p i3n f2p f2n c3p c3n mux4_cml_flop wt=1u rw=0.5u rl=5.1u wo=1u rwo=0.5u rlo=5.1u

* select tree, 0.2 and 0.3 mA (150 and 188 GHz fT at VCE 0.5 V)
* (f1, f2) steps through 11, 01, 00, 10 on the line's clock edges, which picks i0, i1, i2, i3.
* One select changes at each edge. The copies change just after the edge that reads i3,
* early in the slot that reads the new i0.
xselect_a vcc gnd vbt c0p c0n c1p c1n f1p f1n ap an mux4_cml_select wt=2u rw=0.5u rl=2.4u
xselect_b vcc gnd vbt c3p c3n c2p c2n f1p f1n bp bn mux4_cml_select wt=2u rw=0.5u rl=2.4u
xselect_c vcc gnd vbt ap an bp bn f2p f2n mp mn mux4_cml_select wt=3u rw=1u rl=3.3u

* retiming on the line's phase
xretime vcc gnd vbt mp mn ckp ckn outp outn mux4_cml_retime

* bias decoupling
xcvbt vbt gnd cap_cmim w=10u l=10u
.ends mux4_cml
