* clock_buffer and CML 4:1 testbench
* written by benches/blocks/cmlser_tb.py
* run it in a folder prepared by benches/corner_header.py, it writes cmlser_tb.txt there

.include corner.spice
.include ../../circuits/clock_buffer.spice
.include ../../circuits/mux4_cml.spice
.include ../../circuits/selector.spice
.include ../../circuits/latch_cml.spice
.include ../../circuits/selector_main.spice

* supplies and bias, with ammeters on clock_buffer and on the line 0 msb mux4_cml
vcc vcc 0 dc {vcc}
vccbuffer vcc vccb dc 0
vccmux vcc vccm dc 0
ibias vcc vbt dc 100u
rbias vcc vbt 10meg
xmbias vbt vbt 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Newton starts vbt near its value, as in sel_tb, where no operating point was found from zero
* at fast process, 110 C and vcc 2.625 V
.nodeset v(vbt)=0.85

* 4 GHz phases, 25 ps edges behind 50 ohm, ck0p rising through its midpoint at t = 0
v0p s0p 0 pulse({vcc-0.4} {vcc} 237.5p 25p 25p 100p 250p)
v0n s0n 0 pulse({vcc} {vcc-0.4} 237.5p 25p 25p 100p 250p)
v90p s90p 0 pulse({vcc-0.4} {vcc} 50p 25p 25p 100p 250p)
v90n s90n 0 pulse({vcc} {vcc-0.4} 50p 25p 25p 100p 250p)
r0p s0p ck0p 50
r0n s0n ck0n 50
r90p s90p ck90p 50
r90n s90n ck90n 50

* c1g from its level shifter, 200 ps after clk1g
vc1gp sc1gp 0 pulse({vcc-0.3} {vcc} 180.0p 40p 40p 460p 1n)
vc1gn sc1gn 0 pulse({vcc} {vcc-0.3} 180.0p 40p 40p 460p 1n)
rc1gp sc1gp c1gp 1k
rc1gn sc1gn c1gn 1k
cc1gp c1gp 0 15f
cc1gn c1gn 0 15f

xclock vccb 0 vbt ck0p ck0n ck90p ck90n c1gp c1gn w0 w1 w2 w3 kp0 kn0 kp90 kn90
+ f1p0 f1n0 f2p0 f2n0 f1p1 f1n1 f2p1 f2n1 f1p2 f1n2 f2p2 f2n2 f1p3 f1n3 f2p3 f2n3 wl0 wl1 wl2 wl3 clock_buffer

* 1 GHz inputs from level shifters, 275 ps after clk1g, 1 kohm and 15 fF
vp0m0 sp0m0 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
vn0m0 sn0m0 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
rp0m0 sp0m0 up0m0 1k
rn0m0 sn0m0 un0m0 1k
cp0m0 up0m0 0 15f
cn0m0 un0m0 0 15f
vp0m1 sp0m1 0 pwl(0.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
vn0m1 sn0m1 0 pwl(0.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
rp0m1 sp0m1 up0m1 1k
rn0m1 sn0m1 un0m1 1k
cp0m1 up0m1 0 15f
cn0m1 un0m1 0 15f
vp0m2 sp0m2 0 pwl(0.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
vn0m2 sn0m2 0 pwl(0.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
rp0m2 sp0m2 up0m2 1k
rn0m2 sn0m2 un0m2 1k
cp0m2 up0m2 0 15f
cn0m2 un0m2 0 15f
vp0m3 sp0m3 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
vn0m3 sn0m3 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
rp0m3 sp0m3 up0m3 1k
rn0m3 sn0m3 un0m3 1k
cp0m3 up0m3 0 15f
cn0m3 un0m3 0 15f
vp0l0 sp0l0 0 pwl(0.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
vn0l0 sn0l0 0 pwl(0.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
rp0l0 sp0l0 up0l0 1k
rn0l0 sn0l0 un0l0 1k
cp0l0 up0l0 0 15f
cn0l0 un0l0 0 15f
vp0l1 sp0l1 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc})
vn0l1 sn0l1 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3})
rp0l1 sp0l1 up0l1 1k
rn0l1 sn0l1 un0l1 1k
cp0l1 up0l1 0 15f
cn0l1 un0l1 0 15f
vp0l2 sp0l2 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc})
vn0l2 sn0l2 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3})
rp0l2 sp0l2 up0l2 1k
rn0l2 sn0l2 un0l2 1k
cp0l2 up0l2 0 15f
cn0l2 un0l2 0 15f
vp0l3 sp0l3 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
vn0l3 sn0l3 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
rp0l3 sp0l3 up0l3 1k
rn0l3 sn0l3 un0l3 1k
cp0l3 up0l3 0 15f
cn0l3 un0l3 0 15f
vp1m0 sp1m0 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
vn1m0 sn1m0 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
rp1m0 sp1m0 up1m0 1k
rn1m0 sn1m0 un1m0 1k
cp1m0 up1m0 0 15f
cn1m0 un1m0 0 15f
vp1m1 sp1m1 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
vn1m1 sn1m1 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
rp1m1 sp1m1 up1m1 1k
rn1m1 sn1m1 un1m1 1k
cp1m1 up1m1 0 15f
cn1m1 un1m1 0 15f
vp1m2 sp1m2 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3})
vn1m2 sn1m2 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc})
rp1m2 sp1m2 up1m2 1k
rn1m2 sn1m2 un1m2 1k
cp1m2 up1m2 0 15f
cn1m2 un1m2 0 15f
vp1m3 sp1m3 0 pwl(0.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3})
vn1m3 sn1m3 0 pwl(0.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc})
rp1m3 sp1m3 up1m3 1k
rn1m3 sn1m3 un1m3 1k
cp1m3 up1m3 0 15f
cn1m3 un1m3 0 15f
vp1l0 sp1l0 0 pwl(0.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3})
vn1l0 sn1l0 0 pwl(0.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc})
rp1l0 sp1l0 up1l0 1k
rn1l0 sn1l0 un1l0 1k
cp1l0 up1l0 0 15f
cn1l0 un1l0 0 15f
vp1l1 sp1l1 0 pwl(0.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc})
vn1l1 sn1l1 0 pwl(0.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3})
rp1l1 sp1l1 up1l1 1k
rn1l1 sn1l1 un1l1 1k
cp1l1 up1l1 0 15f
cn1l1 un1l1 0 15f
vp1l2 sp1l2 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
vn1l2 sn1l2 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
rp1l2 sp1l2 up1l2 1k
rn1l2 sn1l2 un1l2 1k
cp1l2 up1l2 0 15f
cn1l2 un1l2 0 15f
vp1l3 sp1l3 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc})
vn1l3 sn1l3 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3})
rp1l3 sp1l3 up1l3 1k
rn1l3 sn1l3 un1l3 1k
cp1l3 up1l3 0 15f
cn1l3 un1l3 0 15f
vp2m0 sp2m0 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc})
vn2m0 sn2m0 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3})
rp2m0 sp2m0 up2m0 1k
rn2m0 sn2m0 un2m0 1k
cp2m0 up2m0 0 15f
cn2m0 un2m0 0 15f
vp2m1 sp2m1 0 pwl(0.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3})
vn2m1 sn2m1 0 pwl(0.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc})
rp2m1 sp2m1 up2m1 1k
rn2m1 sn2m1 un2m1 1k
cp2m1 up2m1 0 15f
cn2m1 un2m1 0 15f
vp2m2 sp2m2 0 pwl(0.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
vn2m2 sn2m2 0 pwl(0.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
rp2m2 sp2m2 up2m2 1k
rn2m2 sn2m2 un2m2 1k
cp2m2 up2m2 0 15f
cn2m2 un2m2 0 15f
vp2m3 sp2m3 0 pwl(0.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
vn2m3 sn2m3 0 pwl(0.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
rp2m3 sp2m3 up2m3 1k
rn2m3 sn2m3 un2m3 1k
cp2m3 up2m3 0 15f
cn2m3 un2m3 0 15f
vp2l0 sp2l0 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc})
vn2l0 sn2l0 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3})
rp2l0 sp2l0 up2l0 1k
rn2l0 sn2l0 un2l0 1k
cp2l0 up2l0 0 15f
cn2l0 un2l0 0 15f
vp2l1 sp2l1 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
vn2l1 sn2l1 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
rp2l1 sp2l1 up2l1 1k
rn2l1 sn2l1 un2l1 1k
cp2l1 up2l1 0 15f
cn2l1 un2l1 0 15f
vp2l2 sp2l2 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
vn2l2 sn2l2 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
rp2l2 sp2l2 up2l2 1k
rn2l2 sn2l2 un2l2 1k
cp2l2 up2l2 0 15f
cn2l2 un2l2 0 15f
vp2l3 sp2l3 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
vn2l3 sn2l3 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
rp2l3 sp2l3 up2l3 1k
rn2l3 sn2l3 un2l3 1k
cp2l3 up2l3 0 15f
cn2l3 un2l3 0 15f
vp3m0 sp3m0 0 pwl(0.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc})
vn3m0 sn3m0 0 pwl(0.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3})
rp3m0 sp3m0 up3m0 1k
rn3m0 sn3m0 un3m0 1k
cp3m0 up3m0 0 15f
cn3m0 un3m0 0 15f
vp3m1 sp3m1 0 pwl(0.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3})
vn3m1 sn3m1 0 pwl(0.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc})
rp3m1 sp3m1 up3m1 1k
rn3m1 sn3m1 un3m1 1k
cp3m1 up3m1 0 15f
cn3m1 un3m1 0 15f
vp3m2 sp3m2 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3})
vn3m2 sn3m2 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc})
rp3m2 sp3m2 up3m2 1k
rn3m2 sn3m2 un3m2 1k
cp3m2 up3m2 0 15f
cn3m2 un3m2 0 15f
vp3m3 sp3m3 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 8255.0p {vcc} 8295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
vn3m3 sn3m3 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 8255.0p {vcc-0.3} 8295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
rp3m3 sp3m3 up3m3 1k
rn3m3 sn3m3 un3m3 1k
cp3m3 up3m3 0 15f
cn3m3 un3m3 0 15f
vp3l0 sp3l0 0 pwl(0.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
vn3l0 sn3l0 0 pwl(0.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
rp3l0 sp3l0 up3l0 1k
rn3l0 sn3l0 un3l0 1k
cp3l0 up3l0 0 15f
cn3l0 un3l0 0 15f
vp3l1 sp3l1 0 pwl(0.0p {vcc-0.3} 3255.0p {vcc-0.3} 3295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 11255.0p {vcc} 11295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
vn3l1 sn3l1 0 pwl(0.0p {vcc} 3255.0p {vcc} 3295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 11255.0p {vcc-0.3} 11295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
rp3l1 sp3l1 up3l1 1k
rn3l1 sn3l1 un3l1 1k
cp3l1 up3l1 0 15f
cn3l1 un3l1 0 15f
vp3l2 sp3l2 0 pwl(0.0p {vcc-0.3} 1255.0p {vcc-0.3} 1295.0p {vcc} 2255.0p {vcc} 2295.0p {vcc-0.3} 4255.0p {vcc-0.3} 4295.0p {vcc} 5255.0p {vcc} 5295.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 9255.0p {vcc} 9295.0p {vcc-0.3} 10255.0p {vcc-0.3} 10295.0p {vcc} 13255.0p {vcc} 13295.0p {vcc-0.3})
vn3l2 sn3l2 0 pwl(0.0p {vcc} 1255.0p {vcc} 1295.0p {vcc-0.3} 2255.0p {vcc-0.3} 2295.0p {vcc} 4255.0p {vcc} 4295.0p {vcc-0.3} 5255.0p {vcc-0.3} 5295.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 9255.0p {vcc-0.3} 9295.0p {vcc} 10255.0p {vcc} 10295.0p {vcc-0.3} 13255.0p {vcc-0.3} 13295.0p {vcc})
rp3l2 sp3l2 up3l2 1k
rn3l2 sn3l2 un3l2 1k
cp3l2 up3l2 0 15f
cn3l2 un3l2 0 15f
vp3l3 sp3l3 0 pwl(0.0p {vcc-0.3} 6255.0p {vcc-0.3} 6295.0p {vcc} 7255.0p {vcc} 7295.0p {vcc-0.3} 12255.0p {vcc-0.3} 12295.0p {vcc} 14255.0p {vcc} 14295.0p {vcc-0.3})
vn3l3 sn3l3 0 pwl(0.0p {vcc} 6255.0p {vcc} 6295.0p {vcc-0.3} 7255.0p {vcc-0.3} 7295.0p {vcc} 12255.0p {vcc} 12295.0p {vcc-0.3} 14255.0p {vcc-0.3} 14295.0p {vcc})
rp3l3 sp3l3 up3l3 1k
rn3l3 sn3l3 un3l3 1k
cp3l3 up3l3 0 15f
cn3l3 un3l3 0 15f

* CML 4:1 of both bits of all four lines
xmux0m vccm 0 vbt up0m0 un0m0 up0m1 un0m1 up0m2 un0m2 up0m3 un0m3 f1p0 f1n0 f2p0 f2n0 kn90 kp90 dp0m dn0m mux4_cml
xmux0l vcc 0 vbt up0l0 un0l0 up0l1 un0l1 up0l2 un0l2 up0l3 un0l3 f1p0 f1n0 f2p0 f2n0 kn90 kp90 dp0l dn0l mux4_cml
xmux1m vcc 0 vbt up1m0 un1m0 up1m1 un1m1 up1m2 un1m2 up1m3 un1m3 f1p1 f1n1 f2p1 f2n1 kp0 kn0 dp1m dn1m mux4_cml
xmux1l vcc 0 vbt up1l0 un1l0 up1l1 un1l1 up1l2 un1l2 up1l3 un1l3 f1p1 f1n1 f2p1 f2n1 kp0 kn0 dp1l dn1l mux4_cml
xmux2m vcc 0 vbt up2m0 un2m0 up2m1 un2m1 up2m2 un2m2 up2m3 un2m3 f1p2 f1n2 f2p2 f2n2 kp90 kn90 dp2m dn2m mux4_cml
xmux2l vcc 0 vbt up2l0 un2l0 up2l1 un2l1 up2l2 un2l2 up2l3 un2l3 f1p2 f1n2 f2p2 f2n2 kp90 kn90 dp2l dn2l mux4_cml
xmux3m vcc 0 vbt up3m0 un3m0 up3m1 un3m1 up3m2 un3m2 up3m3 un3m3 f1p3 f1n3 f2p3 f2n3 kn0 kp0 dp3m dn3m mux4_cml
xmux3l vcc 0 vbt up3l0 un3l0 up3l1 un3l1 up3l2 un3l2 up3l3 un3l3 f1p3 f1n3 f2p3 f2n3 kn0 kp0 dp3l dn3l mux4_cml

* next stages: six side selectors and eight latch_cml on the D lines, two c(1) selectors on the L lines
xselm3m vcc 0 vbt dn0m dp0m dn1m dp1m dn2m dp2m dn3m dp3m w0 w1 w2 w3 ppm3m pnm3m selector
xselm3l vcc 0 vbt dn0l dp0l dn1l dp1l dn2l dp2l dn3l dp3l w0 w1 w2 w3 ppm3l pnm3l selector
xselm2m vcc 0 vbt dp3m dn3m dp0m dn0m dp1m dn1m dp2m dn2m w0 w1 w2 w3 ppm2m pnm2m selector
xselm2l vcc 0 vbt dp3l dn3l dp0l dn0l dp1l dn1l dp2l dn2l w0 w1 w2 w3 ppm2l pnm2l selector
xselm1m vcc 0 vbt dn2m dp2m dn3m dp3m dn0m dp0m dn1m dp1m w0 w1 w2 w3 ppm1m pnm1m selector
xselm1l vcc 0 vbt dn2l dp2l dn3l dp3l dn0l dp0l dn1l dp1l w0 w1 w2 w3 ppm1l pnm1l selector
xselp1m vcc 0 vbt ln0m lp0m ln1m lp1m ln2m lp2m ln3m lp3m w0 w1 w2 w3 ppp1m pnp1m selector
xselp1l vcc 0 vbt ln0l lp0l ln1l lp1l ln2l lp2l ln3l lp3l w0 w1 w2 w3 ppp1l pnp1l selector
xlatch0m vcc 0 vbt dp0m dn0m wl2 wl3 wl0 wl1 lp0m ln0m latch_cml
xlatch0l vcc 0 vbt dp0l dn0l wl2 wl3 wl0 wl1 lp0l ln0l latch_cml
xlatch1m vcc 0 vbt dp1m dn1m wl3 wl0 wl1 wl2 lp1m ln1m latch_cml
xlatch1l vcc 0 vbt dp1l dn1l wl3 wl0 wl1 wl2 lp1l ln1l latch_cml
xlatch2m vcc 0 vbt dp2m dn2m wl0 wl1 wl2 wl3 lp2m ln2m latch_cml
xlatch2l vcc 0 vbt dp2l dn2l wl0 wl1 wl2 wl3 lp2l ln2l latch_cml
xlatch3m vcc 0 vbt dp3m dn3m wl1 wl2 wl3 wl0 lp3m ln3m latch_cml
xlatch3l vcc 0 vbt dp3l dn3l wl1 wl2 wl3 wl0 lp3l ln3l latch_cml
* c(0) reads L k+1 on its input k, through selector_main with its own window clocks
xmain vcc 0 vbt ck0p ck0n ck90p ck90n lp1m ln1m lp2m ln2m lp3m ln3m lp0m ln0m lp1l ln1l lp2l ln2l lp3l ln3l lp0l ln0l mop mon lop lon selector_main

.option warn=1 maxwarns=5000
.control
set num_threads=1
tran 0.5p 14.00n 0 1p
meas tran current_clock_buffer avg i(vccbuffer) from=7.00n to=14.00n
meas tran current_mux4_cml avg i(vccmux) from=7.00n to=14.00n
wrdata cmlser_tb.txt w0 w1 w2 w3 wl0 wl1 wl2 wl3 kp0 kn0 kp90 kn90 f1p0 f1n0 f2p0 f2n0 f1p1 f1n1 f2p1 f2n1 f1p2 f1n2 f2p2 f2n2 f1p3 f1n3 f2p3 f2n3 dp0m dn0m dp0l dn0l dp1m dn1m dp1l dn1l dp2m dn2m dp2l dn2l dp3m dn3m dp3l dn3l lp0m ln0m lp0l ln0l lp1m ln1m lp1l ln1l lp2m ln2m lp2l ln2l lp3m ln3m lp3l ln3l up0m0 un0m0 c1gp c1gn
echo highest tail drains
foreach node xclock.de0p xclock.de0n xclock.de90p xclock.de90n xclock.dw0 xclock.dw1 xclock.dw2 xclock.dw3 xclock.dv0 xclock.dv1 xclock.dv2 xclock.dv3 xclock.xkp0.drain xclock.xkn0.drain xclock.xkp90.drain xclock.xkn90.drain xclock.xf1p0.drain xclock.xf1p1.drain xclock.xf1p2.drain xclock.xf1p3.drain xclock.xf1n0.drain xclock.xf1n1.drain xclock.xf1n2.drain xclock.xf1n3.drain xclock.xf2p0.drain xclock.xf2p1.drain xclock.xf2p2.drain xclock.xf2p3.drain xclock.xf2n0.drain xclock.xf2n1.drain xclock.xf2n2.drain xclock.xf2n3.drain xclock.cascodetail xclock.tail0a xclock.tailk0 xclock.tailx0 xclock.xf1l0.xslave.tail xmux0m.xretime.xslave.tail xmux0m.xretime.xmaster.tail xmux0m.xselect_c.tail xmux0m.xselect_a.tail xmux0m.xcap0.xmaster.tail
  print vecmax(v($node))
end
.endc
.end
