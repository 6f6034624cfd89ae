* latch_cml: 4 GHz CML latch on the window clocks

.subckt latch_cml vcc gnd vbt dp dn wt wa wb wc qp qn

* tracking pair
* 2 mA on Nx=1, the 309 GHz peak in tables/npn13g2_ft_vce05.csv, since the pair runs near VCE 0.6 V
xtp qn dp et gnd npn13G2 Nx=1
xtn qp dn et gnd npn13G2 Nx=1

* holding pair
xhp qn qp eh gnd npn13G2 Nx=1
xhn qp qn eh gnd npn13G2 Nx=1

* window stage, wt tracks and the other three hold
xwt et wt tail gnd npn13G2 Nx=1
xwa eh wa tail gnd npn13G2 Nx=1
xwb eh wb tail gnd npn13G2 Nx=1
xwc eh wc tail gnd npn13G2 Nx=1

* tail, 2.05 mA at its 0.65 V drain
xtail tail vbt gnd gnd sg13_lv_nmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u

* loads, 140 ohm for 0.29 V
xrlp vcc qp gnd rppd w=3u l=1.37u
xrln vcc qn gnd rppd w=3u l=1.37u

* wire to two selectors
xcw_p qp gnd cap_cmim w=4.47u l=4.47u
xcw_n qn gnd cap_cmim w=4.47u l=4.47u

.ends latch_cml
