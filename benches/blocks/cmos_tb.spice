cmos_tb: select_gen, mux4_cmos and level_shifter at one corner

* run in a folder holding corner.spice and the kit .spiceinit (benches/corner_header.py)
.include corner.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/select_gen.spice
.include ../../circuits/mux4_cmos.spice
.include ../../circuits/level_shifter.spice

* Without a shunt the operating point of the five level shifters and their npn loads fails
* both gmin and source stepping. 10 GOhm to ground moves no node by more than a nV.
.option rshunt=1e10

* supplies, the cells apart from the bench drivers and loads
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vdrive drive 0 {vdd}
vload vccload 0 {vcc}

* vbt from a 100 uA reference into a diode-connected tail device
iref vccload vbt 100u
rref vccload vbt 100meg
xmref vbt vbt 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Newton starts vbt near its value. From zero no operating point was found at fast process with
* slow passives, nor at slow process with fast passives, both at 25 C.
.nodeset v(vbt)=0.85

* clocks, rising edges together at t = 0, through kit buffers
vclk250 src250 0 pwl(0 0 0.03n {vdd} 2n {vdd} 2.03n 0 4n 0 4.03n {vdd} 6n {vdd} 6.03n 0 8n 0 8.03n {vdd}
+ 10n {vdd} 10.03n 0 12n 0 12.03n {vdd} 14n {vdd} 14.03n 0 16n 0 16.03n {vdd} 18n {vdd} 18.03n 0 20n 0 20.03n {vdd}
+ 22n {vdd} 22.03n 0 24n 0 24.03n {vdd})
vclk1g src1g 0 pwl(0 0 0.03n {vdd} 0.5n {vdd} 0.53n 0 1n 0 1.03n {vdd} 1.5n {vdd} 1.53n 0 2n 0 2.03n {vdd}
+ 2.5n {vdd} 2.53n 0 3n 0 3.03n {vdd} 3.5n {vdd} 3.53n 0 4n 0 4.03n {vdd} 4.5n {vdd} 4.53n 0 5n 0 5.03n {vdd}
+ 5.5n {vdd} 5.53n 0 6n 0 6.03n {vdd} 6.5n {vdd} 6.53n 0 7n 0 7.03n {vdd} 7.5n {vdd} 7.53n 0 8n 0 8.03n {vdd}
+ 8.5n {vdd} 8.53n 0 9n 0 9.03n {vdd} 9.5n {vdd} 9.53n 0 10n 0 10.03n {vdd} 10.5n {vdd} 10.53n 0 11n 0 11.03n {vdd}
+ 11.5n {vdd} 11.53n 0 12n 0 12.03n {vdd} 12.5n {vdd} 12.53n 0 13n 0 13.03n {vdd} 13.5n {vdd} 13.53n 0 14n 0 14.03n {vdd}
+ 14.5n {vdd} 14.53n 0 15n 0 15.03n {vdd} 15.5n {vdd} 15.53n 0 16n 0 16.03n {vdd} 16.5n {vdd} 16.53n 0 17n 0 17.03n {vdd}
+ 17.5n {vdd} 17.53n 0 18n 0 18.03n {vdd} 18.5n {vdd} 18.53n 0 19n 0 19.03n {vdd} 19.5n {vdd} 19.53n 0 20n 0 20.03n {vdd}
+ 20.5n {vdd} 20.53n 0 21n 0 21.03n {vdd} 21.5n {vdd} 21.53n 0 22n 0 22.03n {vdd} 22.5n {vdd} 22.53n 0 23n 0 23.03n {vdd}
+ 23.5n {vdd} 23.53n 0 24n 0 24.03n {vdd} 24.5n {vdd} 24.53n 0 25n 0 25.03n {vdd} 25.5n {vdd} 25.53n 0 26n 0 26.03n {vdd})
xbuf250 clk250 src250 drive 0 sg13g2_buf_4
xbuf1g clk1g src1g drive 0 sg13g2_buf_4

* d lines, 0.3 ns after each clk250 edge, one value a period
vd1 srcd1 0 pwl(0 0 4.3n 0 4.33n {vdd} 8.3n {vdd} 8.33n 0 12.3n 0 12.33n {vdd} 16.3n {vdd} 16.33n 0 20.3n 0 20.33n {vdd} 24.3n {vdd} 24.33n 0)
xbufd1 d1 srcd1 drive 0 sg13g2_buf_2
vd33 srcd33 0 pwl(0 {vdd} 4.3n {vdd} 4.33n 0 8.3n 0 8.33n {vdd} 12.3n {vdd} 12.33n 0 16.3n 0 16.33n {vdd} 20.3n {vdd} 20.33n 0 24.3n 0 24.33n {vdd})
xbufd33 d33 srcd33 drive 0 sg13g2_buf_2
vd65 srcd65 0 pwl(0 0 4.3n 0 4.33n {vdd} 8.3n {vdd} 8.33n 0 12.3n 0 12.33n {vdd} 16.3n {vdd} 16.33n 0 20.3n 0 20.33n {vdd} 24.3n {vdd} 24.33n 0)
xbufd65 d65 srcd65 drive 0 sg13g2_buf_2
vd97 srcd97 0 pwl(0 {vdd} 4.3n {vdd} 4.33n 0 8.3n 0 8.33n {vdd} 12.3n {vdd} 12.33n 0 16.3n 0 16.33n {vdd} 20.3n {vdd} 20.33n 0 24.3n 0 24.33n {vdd})
xbufd97 d97 srcd97 drive 0 sg13g2_buf_2
vd9 srcd9 0 pwl(0 0 16.3n 0 16.33n {vdd} 20.3n {vdd} 20.33n 0)
xbufd9 d9 srcd9 drive 0 sg13g2_buf_2
vd41 srcd41 0 pwl(0 0 12.3n 0 12.33n {vdd} 16.3n {vdd} 16.33n 0 20.3n 0 20.33n {vdd} 24.3n {vdd} 24.33n 0)
xbufd41 d41 srcd41 drive 0 sg13g2_buf_2
vd73 srcd73 0 pwl(0 {vdd} 4.3n {vdd} 4.33n 0 12.3n 0 12.33n {vdd} 16.3n {vdd} 16.33n 0 20.3n 0 20.33n {vdd} 24.3n {vdd} 24.33n 0)
xbufd73 d73 srcd73 drive 0 sg13g2_buf_2
vd105 srcd105 0 pwl(0 0 4.3n 0 4.33n {vdd} 8.3n {vdd} 8.33n 0 12.3n 0 12.33n {vdd} 16.3n {vdd} 16.33n 0 20.3n 0 20.33n {vdd})
xbufd105 d105 srcd105 drive 0 sg13g2_buf_2
vd17 srcd17 0 pwl(0 0 4.3n 0 4.33n {vdd} 8.3n {vdd} 8.33n 0)
xbufd17 d17 srcd17 drive 0 sg13g2_buf_2
vd49 srcd49 0 pwl(0 {vdd} 4.3n {vdd} 4.33n 0 16.3n 0 16.33n {vdd} 20.3n {vdd} 20.33n 0)
xbufd49 d49 srcd49 drive 0 sg13g2_buf_2
vd81 srcd81 0 pwl(0 {vdd} 12.3n {vdd} 12.33n 0 16.3n 0 16.33n {vdd})
xbufd81 d81 srcd81 drive 0 sg13g2_buf_2
vd113 srcd113 0 pwl(0 0 4.3n 0 4.33n {vdd} 8.3n {vdd} 8.33n 0 12.3n 0 12.33n {vdd})
xbufd113 d113 srcd113 drive 0 sg13g2_buf_2
vd25 srcd25 0 pwl(0 0 16.3n 0 16.33n {vdd} 24.3n {vdd} 24.33n 0)
xbufd25 d25 srcd25 drive 0 sg13g2_buf_2
vd57 srcd57 0 pwl(0 0 8.3n 0 8.33n {vdd} 12.3n {vdd} 12.33n 0 20.3n 0 20.33n {vdd})
xbufd57 d57 srcd57 drive 0 sg13g2_buf_2
vd89 srcd89 0 pwl(0 0 4.3n 0 4.33n {vdd} 8.3n {vdd} 8.33n 0 16.3n 0 16.33n {vdd} 24.3n {vdd} 24.33n 0)
xbufd89 d89 srcd89 drive 0 sg13g2_buf_2
vd121 srcd121 0 pwl(0 {vdd} 4.3n {vdd} 4.33n 0 8.3n 0 8.33n {vdd} 16.3n {vdd} 16.33n 0)
xbufd121 d121 srcd121 drive 0 sg13g2_buf_2

* select_gen and the four checked mux4_cmos, line 0 msb, quarters 0 to 3
xselect vdd 0 clk250 clk1g sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb select_gen
xmux0 vdd 0 d1 d33 d65 d97 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb q0 mux4_cmos
xmux1 vdd 0 d9 d41 d73 d105 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb q1 mux4_cmos
xmux2 vdd 0 d17 d49 d81 d113 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb q2 mux4_cmos
xmux3 vdd 0 d25 d57 d89 d121 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb q3 mux4_cmos

* the other 28 mux4_cmos and their level shifters, one instance of 28 on shared data
vload0 srcload0 0 pwl(0 0 4.3n 0 4.33n {vdd} 12.3n {vdd} 12.33n 0 16.3n 0 16.33n {vdd} 20.3n {vdd} 20.33n 0)
xbufload0 load0 srcload0 drive 0 sg13g2_buf_8 m=4
vload1 srcload1 0 pwl(0 {vdd} 4.3n {vdd} 4.33n 0 8.3n 0 8.33n {vdd} 16.3n {vdd} 16.33n 0 24.3n 0 24.33n {vdd})
xbufload1 load1 srcload1 drive 0 sg13g2_buf_8 m=4
vload2 srcload2 0 pwl(0 0 8.3n 0 8.33n {vdd} 12.3n {vdd} 12.33n 0 16.3n 0 16.33n {vdd} 24.3n {vdd} 24.33n 0)
xbufload2 load2 srcload2 drive 0 sg13g2_buf_8 m=4
vload3 srcload3 0 pwl(0 {vdd} 8.3n {vdd} 8.33n 0 12.3n 0 12.33n {vdd} 16.3n {vdd} 16.33n 0 20.3n 0 20.33n {vdd} 24.3n {vdd} 24.33n 0)
xbufload3 load3 srcload3 drive 0 sg13g2_buf_8 m=4
xloadmux vdd 0 load0 load1 load2 load3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb loadq mux4_cmos m=28
xloadshift vcc vdd 0 vbt loadq loadp loadn level_shifter m=28
xloadinput vccload 0 vbt loadp loadn cml_input m=28

* level shifters, four data and the clock
xshift0 vcc vdd 0 vbt q0 up0 un0 level_shifter
xshift1 vcc vdd 0 vbt q1 up1 un1 level_shifter
xshift2 vcc vdd 0 vbt q2 up2 un2 level_shifter
xshift3 vcc vdd 0 vbt q3 up3 un3 level_shifter
xshiftclock vcc vdd 0 vbt ck1b c1gp c1gn level_shifter

* mux4_cml capture input, two npn13G2 bases a side at 0.1 mA, lower stage held on
.subckt cml_input vcc gnd vbt inp inn
vlower vcc lower 0.95
xr1 vcc c1 gnd rppd w=0.5u l=5.1u
xr2 vcc c2 gnd rppd w=0.5u l=5.1u
xq1 c2 inp e1 gnd npn13G2 Nx=1
xq2 c1 inn e1 gnd npn13G2 Nx=1
xq3 c2 inp e2 gnd npn13G2 Nx=1
xq4 c1 inn e2 gnd npn13G2 Nx=1
xq5 e1 lower t1 gnd npn13G2 Nx=1
xq6 e2 lower t2 gnd npn13G2 Nx=1
xm1 t1 vbt gnd gnd sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 t2 vbt gnd gnd sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cml_input
xinput0 vccload 0 vbt up0 un0 cml_input
xinput1 vccload 0 vbt up1 un1 cml_input
xinput2 vccload 0 vbt up2 un2 cml_input
xinput3 vccload 0 vbt up3 un3 cml_input
xinputclock vccload 0 vbt c1gp c1gn cml_input

.control
set num_threads=1
tran 1p 26n 0 5p

* A transient that stopped early would leave every later figure at its start value
set finished = 0
let stopped = time[length(time) - 1]
if stopped > 25.9e-9
  set finished = 1
end
if $finished = 0
  echo "cmos_tb: the transient stopped before 26 ns, no figures"
  quit 1
end

let vmid = v(vdd)[0] / 2
let cd = v(c1gp) - v(c1gn)
let ud0 = v(up0) - v(un0)
let ud1 = v(up1) - v(un1)
let ud2 = v(up2) - v(un2)
let ud3 = v(up3) - v(un3)

* expected q for each checked window, in time order
compose expect0 values 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0
let last0 = 1
compose expect1 values 0 0 0 1 0 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1
let last1 = 0
compose expect2 values 1 0 1 1 0 0 1 0 0 0 0 1 0 1 1 1 0 0 1 1
let last2 = 0
compose expect3 values 0 0 1 0 0 1 0 1 0 0 0 1 1 0 1 0 1 1 1 0
let last3 = 1

* walk the windows: the clk1g edge k + 1 ns after the clk250 edge closes window k
let errors = 0
let samples = 0
let big = 1
let dmin = big
let dmax = 0
let dsum = 0
let dcount = 0
let cmin = big
let cmax = 0
let csum = 0
let ccount = 0
let cfmin = big
let cfmax = 0
let qmin = big
let qmax = 0
let highmax = 0
let lowmin = big
let lowmax = 0
let chighmax = 0
let clowmin = big
let clowmax = 0
let smin = big
let smax = 0
let w = 0
while w < 20
  let edge = w + 6
  meas tran tedge when v(clk1g)=$&vmid rise=$&edge
  meas tran tfall when v(clk1g)=$&vmid fall=$&edge
  let early = tedge + 0.55e-9
  let late = tedge + 1.15e-9
  let lsearly = tedge + 0.7e-9
  let lslate = tedge + 1.2e-9
  let settled = tedge + 0.95e-9
  let want = expect0[w]
  meas tran sample find v(q0) at=$&early
  let errors = errors + ((sample gt vmid) ne want)
  meas tran sample find v(q0) at=$&late
  let errors = errors + ((sample gt vmid) ne want)
  meas tran sample find ud0 at=$&lsearly
  let errors = errors + ((sample gt 0) ne want)
  meas tran sample find ud0 at=$&lslate
  let errors = errors + ((sample gt 0) ne want)
  let samples = samples + 4
  meas tran top find v(vcc) at=$&settled
  meas tran upper find v(up0) at=$&settled
  meas tran lower find v(un0) at=$&settled
  let high = top - (upper gt lower) * upper - (upper le lower) * lower
  let low = top - (upper gt lower) * lower - (upper le lower) * upper
  let highmax = (high gt highmax) * high + (high le highmax) * highmax
  let lowmin = (low lt lowmin) * low + (low ge lowmin) * lowmin
  let lowmax = (low gt lowmax) * low + (low le lowmax) * lowmax
  if want ne last0
    meas tran delay trig at=$&tedge targ ud0 val=0 td=$&tedge cross=1
    let dmin = (delay lt dmin) * delay + (delay ge dmin) * dmin
    let dmax = (delay gt dmax) * delay + (delay le dmax) * dmax
    let dsum = dsum + delay
    let dcount = dcount + 1
    meas tran delay trig at=$&tedge targ v(q0) val=$&vmid td=$&tedge cross=1
    let qmin = (delay lt qmin) * delay + (delay ge qmin) * qmin
    let qmax = (delay gt qmax) * delay + (delay le qmax) * qmax
    meas tran delay trig v(q0) val=$&vmid td=$&tedge cross=1 targ ud0 val=0 td=$&tedge cross=1
    let smin = (delay lt smin) * delay + (delay ge smin) * smin
    let smax = (delay gt smax) * delay + (delay le smax) * smax
  end
  let last0 = want
  let want = expect1[w]
  meas tran sample find v(q1) at=$&early
  let errors = errors + ((sample gt vmid) ne want)
  meas tran sample find v(q1) at=$&late
  let errors = errors + ((sample gt vmid) ne want)
  meas tran sample find ud1 at=$&lsearly
  let errors = errors + ((sample gt 0) ne want)
  meas tran sample find ud1 at=$&lslate
  let errors = errors + ((sample gt 0) ne want)
  let samples = samples + 4
  meas tran top find v(vcc) at=$&settled
  meas tran upper find v(up1) at=$&settled
  meas tran lower find v(un1) at=$&settled
  let high = top - (upper gt lower) * upper - (upper le lower) * lower
  let low = top - (upper gt lower) * lower - (upper le lower) * upper
  let highmax = (high gt highmax) * high + (high le highmax) * highmax
  let lowmin = (low lt lowmin) * low + (low ge lowmin) * lowmin
  let lowmax = (low gt lowmax) * low + (low le lowmax) * lowmax
  if want ne last1
    meas tran delay trig at=$&tedge targ ud1 val=0 td=$&tedge cross=1
    let dmin = (delay lt dmin) * delay + (delay ge dmin) * dmin
    let dmax = (delay gt dmax) * delay + (delay le dmax) * dmax
    let dsum = dsum + delay
    let dcount = dcount + 1
    meas tran delay trig at=$&tedge targ v(q1) val=$&vmid td=$&tedge cross=1
    let qmin = (delay lt qmin) * delay + (delay ge qmin) * qmin
    let qmax = (delay gt qmax) * delay + (delay le qmax) * qmax
    meas tran delay trig v(q1) val=$&vmid td=$&tedge cross=1 targ ud1 val=0 td=$&tedge cross=1
    let smin = (delay lt smin) * delay + (delay ge smin) * smin
    let smax = (delay gt smax) * delay + (delay le smax) * smax
  end
  let last1 = want
  let want = expect2[w]
  meas tran sample find v(q2) at=$&early
  let errors = errors + ((sample gt vmid) ne want)
  meas tran sample find v(q2) at=$&late
  let errors = errors + ((sample gt vmid) ne want)
  meas tran sample find ud2 at=$&lsearly
  let errors = errors + ((sample gt 0) ne want)
  meas tran sample find ud2 at=$&lslate
  let errors = errors + ((sample gt 0) ne want)
  let samples = samples + 4
  meas tran top find v(vcc) at=$&settled
  meas tran upper find v(up2) at=$&settled
  meas tran lower find v(un2) at=$&settled
  let high = top - (upper gt lower) * upper - (upper le lower) * lower
  let low = top - (upper gt lower) * lower - (upper le lower) * upper
  let highmax = (high gt highmax) * high + (high le highmax) * highmax
  let lowmin = (low lt lowmin) * low + (low ge lowmin) * lowmin
  let lowmax = (low gt lowmax) * low + (low le lowmax) * lowmax
  if want ne last2
    meas tran delay trig at=$&tedge targ ud2 val=0 td=$&tedge cross=1
    let dmin = (delay lt dmin) * delay + (delay ge dmin) * dmin
    let dmax = (delay gt dmax) * delay + (delay le dmax) * dmax
    let dsum = dsum + delay
    let dcount = dcount + 1
    meas tran delay trig at=$&tedge targ v(q2) val=$&vmid td=$&tedge cross=1
    let qmin = (delay lt qmin) * delay + (delay ge qmin) * qmin
    let qmax = (delay gt qmax) * delay + (delay le qmax) * qmax
    meas tran delay trig v(q2) val=$&vmid td=$&tedge cross=1 targ ud2 val=0 td=$&tedge cross=1
    let smin = (delay lt smin) * delay + (delay ge smin) * smin
    let smax = (delay gt smax) * delay + (delay le smax) * smax
  end
  let last2 = want
  let want = expect3[w]
  meas tran sample find v(q3) at=$&early
  let errors = errors + ((sample gt vmid) ne want)
  meas tran sample find v(q3) at=$&late
  let errors = errors + ((sample gt vmid) ne want)
  meas tran sample find ud3 at=$&lsearly
  let errors = errors + ((sample gt 0) ne want)
  meas tran sample find ud3 at=$&lslate
  let errors = errors + ((sample gt 0) ne want)
  let samples = samples + 4
  meas tran top find v(vcc) at=$&settled
  meas tran upper find v(up3) at=$&settled
  meas tran lower find v(un3) at=$&settled
  let high = top - (upper gt lower) * upper - (upper le lower) * lower
  let low = top - (upper gt lower) * lower - (upper le lower) * upper
  let highmax = (high gt highmax) * high + (high le highmax) * highmax
  let lowmin = (low lt lowmin) * low + (low ge lowmin) * lowmin
  let lowmax = (low gt lowmax) * low + (low le lowmax) * lowmax
  if want ne last3
    meas tran delay trig at=$&tedge targ ud3 val=0 td=$&tedge cross=1
    let dmin = (delay lt dmin) * delay + (delay ge dmin) * dmin
    let dmax = (delay gt dmax) * delay + (delay le dmax) * dmax
    let dsum = dsum + delay
    let dcount = dcount + 1
    meas tran delay trig at=$&tedge targ v(q3) val=$&vmid td=$&tedge cross=1
    let qmin = (delay lt qmin) * delay + (delay ge qmin) * qmin
    let qmax = (delay gt qmax) * delay + (delay le qmax) * qmax
    meas tran delay trig v(q3) val=$&vmid td=$&tedge cross=1 targ ud3 val=0 td=$&tedge cross=1
    let smin = (delay lt smin) * delay + (delay ge smin) * smin
    let smax = (delay gt smax) * delay + (delay le smax) * smax
  end
  let last3 = want
  meas tran delay trig at=$&tedge targ cd val=0 td=$&tedge rise=1
  let cmin = (delay lt cmin) * delay + (delay ge cmin) * cmin
  let cmax = (delay gt cmax) * delay + (delay le cmax) * cmax
  let csum = csum + delay
  let ccount = ccount + 1
  meas tran delay trig v(ck1b) val=$&vmid td=$&tedge rise=1 targ cd val=0 td=$&tedge rise=1
  let smin = (delay lt smin) * delay + (delay ge smin) * smin
  let smax = (delay gt smax) * delay + (delay le smax) * smax
  let high = tedge + 0.45e-9
  meas tran top find v(vcc) at=$&high
  meas tran upper find v(c1gp) at=$&high
  let level = top - upper
  let chighmax = (level gt chighmax) * level + (level le chighmax) * chighmax
  meas tran lower find v(c1gn) at=$&high
  let level = top - lower
  let clowmin = (level lt clowmin) * level + (level ge clowmin) * clowmin
  let clowmax = (level gt clowmax) * level + (level le clowmax) * clowmax
  meas tran delay trig at=$&tfall targ cd val=0 td=$&tfall fall=1
  let cfmin = (delay lt cfmin) * delay + (delay ge cfmin) * cfmin
  let cfmax = (delay gt cfmax) * delay + (delay le cfmax) * cfmax
  let w = w + 1
end

* select and flop clock timing in the second clk250 period
meas tran t250 when v(clk250)=$&vmid rise=3
meas tran tclock when v(clk1g)=$&vmid rise=9
meas tran ck1brise when v(ck1b)=$&vmid rise=9
meas tran ck1bbfall when v(ck1bb)=$&vmid fall=9
let ck1bdelay = ck1brise - tclock
let ck1bbdelay = ck1bbfall - tclock
let after = t250 + 0e-9
meas tran selrise0 when v(sel0)=$&vmid rise=1 td=$&after
let after = t250 + 1e-9
meas tran selfall0 when v(sel0)=$&vmid fall=1 td=$&after
let selon0 = selrise0 - t250
let seloff0 = selfall0 - t250
let after = t250 + 1e-9
meas tran selrise1 when v(sel1)=$&vmid rise=1 td=$&after
let after = t250 + 2e-9
meas tran selfall1 when v(sel1)=$&vmid fall=1 td=$&after
let selon1 = selrise1 - t250
let seloff1 = selfall1 - t250
let after = t250 + 2e-9
meas tran selrise2 when v(sel2)=$&vmid rise=1 td=$&after
let after = t250 + 3e-9
meas tran selfall2 when v(sel2)=$&vmid fall=1 td=$&after
let selon2 = selrise2 - t250
let seloff2 = selfall2 - t250
let after = t250 + 3e-9
meas tran selrise3 when v(sel3)=$&vmid rise=1 td=$&after
let after = t250 + 4e-9
meas tran selfall3 when v(sel3)=$&vmid fall=1 td=$&after
let selon3 = selrise3 - t250
let seloff3 = selfall3 - t250

* headroom of the level shifters
let lvmax = 0
let vcemax = 0
meas tran node max v(xshift0.en) from=4n to=26n
let lvmax = (node gt lvmax) * node + (node le lvmax) * lvmax
meas tran node max v(xshift0.ep) from=4n to=26n
let lvmax = (node gt lvmax) * node + (node le lvmax) * lvmax
let vce = v(un0) - v(xshift0.en)
meas tran node max vce from=4n to=26n
let vcemax = (node gt vcemax) * node + (node le vcemax) * vcemax
let vce = v(up0) - v(xshift0.ep)
meas tran node max vce from=4n to=26n
let vcemax = (node gt vcemax) * node + (node le vcemax) * vcemax
meas tran node max v(xshift1.en) from=4n to=26n
let lvmax = (node gt lvmax) * node + (node le lvmax) * lvmax
meas tran node max v(xshift1.ep) from=4n to=26n
let lvmax = (node gt lvmax) * node + (node le lvmax) * lvmax
let vce = v(un1) - v(xshift1.en)
meas tran node max vce from=4n to=26n
let vcemax = (node gt vcemax) * node + (node le vcemax) * vcemax
let vce = v(up1) - v(xshift1.ep)
meas tran node max vce from=4n to=26n
let vcemax = (node gt vcemax) * node + (node le vcemax) * vcemax
meas tran node max v(xshift2.en) from=4n to=26n
let lvmax = (node gt lvmax) * node + (node le lvmax) * lvmax
meas tran node max v(xshift2.ep) from=4n to=26n
let lvmax = (node gt lvmax) * node + (node le lvmax) * lvmax
let vce = v(un2) - v(xshift2.en)
meas tran node max vce from=4n to=26n
let vcemax = (node gt vcemax) * node + (node le vcemax) * vcemax
let vce = v(up2) - v(xshift2.ep)
meas tran node max vce from=4n to=26n
let vcemax = (node gt vcemax) * node + (node le vcemax) * vcemax
meas tran node max v(xshift3.en) from=4n to=26n
let lvmax = (node gt lvmax) * node + (node le lvmax) * lvmax
meas tran node max v(xshift3.ep) from=4n to=26n
let lvmax = (node gt lvmax) * node + (node le lvmax) * lvmax
let vce = v(un3) - v(xshift3.en)
meas tran node max vce from=4n to=26n
let vcemax = (node gt vcemax) * node + (node le vcemax) * vcemax
let vce = v(up3) - v(xshift3.ep)
meas tran node max vce from=4n to=26n
let vcemax = (node gt vcemax) * node + (node le vcemax) * vcemax
meas tran node max v(xshiftclock.en) from=4n to=26n
let lvmax = (node gt lvmax) * node + (node le lvmax) * lvmax
meas tran node max v(xshiftclock.ep) from=4n to=26n
let lvmax = (node gt lvmax) * node + (node le lvmax) * lvmax
let vce = v(c1gn) - v(xshiftclock.en)
meas tran node max vce from=4n to=26n
let vcemax = (node gt vcemax) * node + (node le vcemax) * vcemax
let vce = v(c1gp) - v(xshiftclock.ep)
meas tran node max vce from=4n to=26n
let vcemax = (node gt vcemax) * node + (node le vcemax) * vcemax

* supply currents over four clk250 periods
meas tran ivdd avg i(vvdd) from=8n to=24n
meas tran ivcc avg i(vvcc) from=8n to=24n

* results
let dmean = dsum / dcount
let cmean = csum / ccount
let spreadmin = dmin - cmax
let spreadmax = dmax - cmin
let ivddma = -1000 * ivdd
let ivccma = -1000 * ivcc
echo
echo "window errors        $&errors of $&samples samples"
echo "data q delay         $&qmin to $&qmax s from the clk1g pin edge"
echo "data shifter delay   $&dmin to $&dmax s, mean $&dmean, $&dcount edges"
echo "c1g delay rising     $&cmin to $&cmax s, mean $&cmean"
echo "c1g delay falling    $&cfmin to $&cfmax s from the clk1g falling edge"
echo "data minus c1g       $&spreadmin to $&spreadmax s"
echo "shifter own delay    $&smin to $&smax s, input crossing to output crossing"
echo "shifter high level   within $&highmax V of vcc, data"
echo "shifter low level    $&lowmin to $&lowmax V below vcc, data"
echo "c1g high level       within $&chighmax V of vcc"
echo "c1g low level        $&clowmin to $&clowmax V below vcc"
echo "ck1b, ck1bb delay    $&ck1bdelay, $&ck1bbdelay s"
echo "sel on, from clk250  $&selon0 $&selon1 $&selon2 $&selon3 s"
echo "sel off, from clk250 $&seloff0 $&seloff1 $&seloff2 $&seloff3 s"
echo "switch drain max     $&lvmax V"
echo "cascode VCE max      $&vcemax V"
echo "supply               vdd $&ivddma mA, vcc $&ivccma mA"
.endc
.end
