* out_tb: output stage, tail DACs, bias and pads

.include corner.spice
.include ../../circuits/bias.spice
.include ../../circuits/tail_dac.spice
.include ../../circuits/tap_output.spice
.include ../../circuits/output_network.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and reference
vvcc vcc 0 dc {vcc}
vvdd vdd 0 dc {vdd}
iiref vcc iref dc 100u
riref vcc iref 10meg

* vbt carries about 150 um of tail gate in the lane
xvbt_load 0 vbt 0 0 sg13_lv_nmos w=150u l=0.5u ng=30 as=25.5p ad=25.5p ps=180u pd=180u

* swing bit
vswing swing_in 0 dc 0
xbuf_swing swing swing_in vdd 0 sg13g2_buf_1
xbias vcc vdd 0 iref swing vbt vbd bias

* Selector outputs at P level: low at vcc - 0.75 V plus 0.3 V when high, 20 ps edges.
* Every tap reads the same data with the same polarity, which gives the widest pad excursion.
vplo plo 0 dc {vcc-0.75}
vdmp msp plo dc 0.3 pwl(0p 0 262.5p 0 282.5p 0.3 325p 0.3 345p 0 387.5p 0 407.5p 0.3 450p 0.3 470p 0 575p 0 595p 0.3
+ 700p 0.3 720p 0 825p 0 845p 0.3 1012.5p 0.3 1032.5p 0 1137.5p 0 1157.5p 0.3)
vdmn msn plo dc 0 pwl(0p 0.3 262.5p 0.3 282.5p 0 325p 0 345p 0.3 387.5p 0.3 407.5p 0 450p 0 470p 0.3 575p 0.3 595p 0
+ 700p 0 720p 0.3 825p 0.3 845p 0 1012.5p 0 1032.5p 0.3 1137.5p 0.3 1157.5p 0)
vdlp lsp plo dc 0.3 pwl(0p 0 262.5p 0 282.5p 0.3 325p 0.3 345p 0 387.5p 0 407.5p 0.3 575p 0.3 595p 0 825p 0 845p 0.3
+ 950p 0.3 970p 0 1012.5p 0 1032.5p 0.3 1075p 0.3 1095p 0 1137.5p 0 1157.5p 0.3)
vdln lsn plo dc 0 pwl(0p 0.3 262.5p 0.3 282.5p 0 325p 0 345p 0.3 387.5p 0.3 407.5p 0 575p 0 595p 0.3 825p 0.3 845p 0
+ 950p 0 970p 0.3 1012.5p 0.3 1032.5p 0 1075p 0 1095p 0.3 1137.5p 0.3 1157.5p 0)

* main tap trim
vtrim0 trim_in0 0 dc 0
xbuf_trim0 trim0 trim_in0 vdd 0 sg13g2_buf_1
vtrim1 trim_in1 0 dc 0
xbuf_trim1 trim1 trim_in1 vdd 0 sg13g2_buf_1
vtrim2 trim_in2 0 dc 0
xbuf_trim2 trim2 trim_in2 vdd 0 sg13g2_buf_1
vtrim3 trim_in3 0 dc {vdd}
xbuf_trim3 trim3 trim_in3 vdd 0 sg13g2_buf_1
vtrim4 trim_in4 0 dc 0
xbuf_trim4 trim4 trim_in4 vdd 0 sg13g2_buf_1

* tap c(-3), codes on vcode0 to vcode5
vcode0 code_in0_0 0 dc 0
xbuf_code0_0 code0_0 code_in0_0 vdd 0 sg13g2_buf_1
vcode1 code_in0_1 0 dc 0
xbuf_code0_1 code0_1 code_in0_1 vdd 0 sg13g2_buf_1
vcode2 code_in0_2 0 dc 0
xbuf_code0_2 code0_2 code_in0_2 vdd 0 sg13g2_buf_1
vcode3 code_in0_3 0 dc 0
xbuf_code0_3 code0_3 code_in0_3 vdd 0 sg13g2_buf_1
vcode4 code_in0_4 0 dc 0
xbuf_code0_4 code0_4 code_in0_4 vdd 0 sg13g2_buf_1
vcode5 code_in0_5 0 dc 0
xbuf_code0_5 code0_5 code_in0_5 vdd 0 sg13g2_buf_1
xrsrc_mp0 msp mp0 0 rppd w=2u l=0.9u
xcwire_mp0 mp0 0 cap_cmim w=3.65u l=3.65u
xrsrc_mn0 msn mn0 0 rppd w=2u l=0.9u
xcwire_mn0 mn0 0 cap_cmim w=3.65u l=3.65u
xrsrc_lp0 lsp lp0 0 rppd w=2u l=0.9u
xcwire_lp0 lp0 0 cap_cmim w=3.65u l=3.65u
xrsrc_ln0 lsn ln0 0 rppd w=2u l=0.9u
xcwire_ln0 ln0 0 cap_cmim w=3.65u l=3.65u
xout0 vcc 0 mp0 mn0 lp0 ln0 padp padn tm0 tl0 tap_output nx=1
vitm0 tm0 dm0 dc 0
vitl0 tl0 dl0 dc 0
xdac0 vcc vdd 0 vbd code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 0 0 0 vdd 0 dm0 dl0 tail_dac wcas=40

* tap c(-2), codes on vcode10 to vcode15
vcode10 code_in1_0 0 dc 0
xbuf_code1_0 code1_0 code_in1_0 vdd 0 sg13g2_buf_1
vcode11 code_in1_1 0 dc 0
xbuf_code1_1 code1_1 code_in1_1 vdd 0 sg13g2_buf_1
vcode12 code_in1_2 0 dc 0
xbuf_code1_2 code1_2 code_in1_2 vdd 0 sg13g2_buf_1
vcode13 code_in1_3 0 dc 0
xbuf_code1_3 code1_3 code_in1_3 vdd 0 sg13g2_buf_1
vcode14 code_in1_4 0 dc 0
xbuf_code1_4 code1_4 code_in1_4 vdd 0 sg13g2_buf_1
vcode15 code_in1_5 0 dc 0
xbuf_code1_5 code1_5 code_in1_5 vdd 0 sg13g2_buf_1
xrsrc_mp1 msp mp1 0 rppd w=2u l=0.9u
xcwire_mp1 mp1 0 cap_cmim w=3.65u l=3.65u
xrsrc_mn1 msn mn1 0 rppd w=2u l=0.9u
xcwire_mn1 mn1 0 cap_cmim w=3.65u l=3.65u
xrsrc_lp1 lsp lp1 0 rppd w=2u l=0.9u
xcwire_lp1 lp1 0 cap_cmim w=3.65u l=3.65u
xrsrc_ln1 lsn ln1 0 rppd w=2u l=0.9u
xcwire_ln1 ln1 0 cap_cmim w=3.65u l=3.65u
xout1 vcc 0 mp1 mn1 lp1 ln1 padp padn tm1 tl1 tap_output nx=1
vitm1 tm1 dm1 dc 0
vitl1 tl1 dl1 dc 0
xdac1 vcc vdd 0 vbd code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 0 0 0 vdd 0 dm1 dl1 tail_dac wcas=80

* tap c(-1), codes on vcode20 to vcode25
vcode20 code_in2_0 0 dc 0
xbuf_code2_0 code2_0 code_in2_0 vdd 0 sg13g2_buf_1
vcode21 code_in2_1 0 dc 0
xbuf_code2_1 code2_1 code_in2_1 vdd 0 sg13g2_buf_1
vcode22 code_in2_2 0 dc 0
xbuf_code2_2 code2_2 code_in2_2 vdd 0 sg13g2_buf_1
vcode23 code_in2_3 0 dc 0
xbuf_code2_3 code2_3 code_in2_3 vdd 0 sg13g2_buf_1
vcode24 code_in2_4 0 dc 0
xbuf_code2_4 code2_4 code_in2_4 vdd 0 sg13g2_buf_1
vcode25 code_in2_5 0 dc 0
xbuf_code2_5 code2_5 code_in2_5 vdd 0 sg13g2_buf_1
xrsrc_mp2 msp mp2 0 rppd w=2u l=0.9u
xcwire_mp2 mp2 0 cap_cmim w=3.65u l=3.65u
xrsrc_mn2 msn mn2 0 rppd w=2u l=0.9u
xcwire_mn2 mn2 0 cap_cmim w=3.65u l=3.65u
xrsrc_lp2 lsp lp2 0 rppd w=2u l=0.9u
xcwire_lp2 lp2 0 cap_cmim w=3.65u l=3.65u
xrsrc_ln2 lsn ln2 0 rppd w=2u l=0.9u
xcwire_ln2 ln2 0 cap_cmim w=3.65u l=3.65u
xout2 vcc 0 mp2 mn2 lp2 ln2 padp padn tm2 tl2 tap_output nx=2
vitm2 tm2 dm2 dc 0
vitl2 tl2 dl2 dc 0
xdac2 vcc vdd 0 vbd code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 0 0 0 vdd 0 dm2 dl2 tail_dac wcas=200

* tap c(0), codes on vcode30 to vcode35
vcode30 code_in3_0 0 dc 0
xbuf_code3_0 code3_0 code_in3_0 vdd 0 sg13g2_buf_1
vcode31 code_in3_1 0 dc 0
xbuf_code3_1 code3_1 code_in3_1 vdd 0 sg13g2_buf_1
vcode32 code_in3_2 0 dc 0
xbuf_code3_2 code3_2 code_in3_2 vdd 0 sg13g2_buf_1
vcode33 code_in3_3 0 dc 0
xbuf_code3_3 code3_3 code_in3_3 vdd 0 sg13g2_buf_1
vcode34 code_in3_4 0 dc 0
xbuf_code3_4 code3_4 code_in3_4 vdd 0 sg13g2_buf_1
vcode35 code_in3_5 0 dc 0
xbuf_code3_5 code3_5 code_in3_5 vdd 0 sg13g2_buf_1
xrsrc_mp3 msp mp3 0 rppd w=2u l=0.9u
xcwire_mp3 mp3 0 cap_cmim w=3.65u l=3.65u
xrsrc_mn3 msn mn3 0 rppd w=2u l=0.9u
xcwire_mn3 mn3 0 cap_cmim w=3.65u l=3.65u
xrsrc_lp3 lsp lp3 0 rppd w=2u l=0.9u
xcwire_lp3 lp3 0 cap_cmim w=3.65u l=3.65u
xrsrc_ln3 lsn ln3 0 rppd w=2u l=0.9u
xcwire_ln3 ln3 0 cap_cmim w=3.65u l=3.65u
xout3 vcc 0 mp3 mn3 lp3 ln3 padp padn tm3 tl3 tap_output nx=4
vitm3 tm3 dm3 dc 0
vitl3 tl3 dl3 dc 0
xdac3 vcc vdd 0 vbd code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 trim0 trim1 trim2 trim3 trim4 dm3 dl3 tail_dac wcas=600

* tap c(1), codes on vcode40 to vcode45
vcode40 code_in4_0 0 dc 0
xbuf_code4_0 code4_0 code_in4_0 vdd 0 sg13g2_buf_1
vcode41 code_in4_1 0 dc 0
xbuf_code4_1 code4_1 code_in4_1 vdd 0 sg13g2_buf_1
vcode42 code_in4_2 0 dc 0
xbuf_code4_2 code4_2 code_in4_2 vdd 0 sg13g2_buf_1
vcode43 code_in4_3 0 dc 0
xbuf_code4_3 code4_3 code_in4_3 vdd 0 sg13g2_buf_1
vcode44 code_in4_4 0 dc 0
xbuf_code4_4 code4_4 code_in4_4 vdd 0 sg13g2_buf_1
vcode45 code_in4_5 0 dc 0
xbuf_code4_5 code4_5 code_in4_5 vdd 0 sg13g2_buf_1
xrsrc_mp4 msp mp4 0 rppd w=2u l=0.9u
xcwire_mp4 mp4 0 cap_cmim w=3.65u l=3.65u
xrsrc_mn4 msn mn4 0 rppd w=2u l=0.9u
xcwire_mn4 mn4 0 cap_cmim w=3.65u l=3.65u
xrsrc_lp4 lsp lp4 0 rppd w=2u l=0.9u
xcwire_lp4 lp4 0 cap_cmim w=3.65u l=3.65u
xrsrc_ln4 lsn ln4 0 rppd w=2u l=0.9u
xcwire_ln4 ln4 0 cap_cmim w=3.65u l=3.65u
xout4 vcc 0 mp4 mn4 lp4 ln4 padp padn tm4 tl4 tap_output nx=1
vitm4 tm4 dm4 dc 0
vitl4 tl4 dl4 dc 0
xdac4 vcc vdd 0 vbd code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 0 0 0 vdd 0 dm4 dl4 tail_dac wcas=60

* pads and the far end
xnet vcc 0 padp padn output_network
rfar padp padn 100
cfarp padp 0 200f
cfarn padn 0 200f
iacp 0 padp dc 0 ac 0
iacn padn 0 dc 0 ac 0

* output_network alone on its own supply, pads held at vcc - 0.4 V
vvccq vccq 0 dc {vcc}
xnetq vccq 0 qp qn output_network
iqp qp 0 dc 8m ac 1
iqn qn 0 dc 8m

.control
set num_threads=1
option warn=1

* Nutmeg keeps only vectors made before the first analysis across later ones,
* so every working vector is declared here.
let vdd_level = 1.2
let codes = vector(5) * 0
let swing_level = 0
let pass = 0
let k = 0
let b = 0
let rest = 0
let bit = 0
let level = 0
let source = 0
let symbol = 0
let msb = 0
let lsb = 0
let high = 0
let low = 0
let levels = vector(4)
let value = 0
let emitter = 0
let vce = 0
let lv_node = 0
let vce_worst = 0
let lv_worst = 0
let swing = 0
let full_swing = 1
let swing_share = 0
let step_a = 0
let step_b = 0
let step_c = 0
let ratio = 0
let icc = 0
let idd = 0
let sweep = vector(64)
let tail_m = vector(64)
let tail_l = vector(64)
let code = 0
let step = 0
let step_min = 100
let step_max = 0
let step_min_50 = 100
let step_max_50 = 0
let reversals = 0
let itm = 0
let itl = 0
let trim = 0
let trim_tail = vector(17)
let scale = 0

op
let vdd_level = v(vdd)

* pass 0: main tap alone at code 50, pass 1: the same at 60%,
* pass 2: short preset codes, pass 3: long preset codes
let codes[3] = 50
while pass < 4
  if pass = 1
    let swing_level = vdd_level
  end
  if pass = 2
    let codes[2] = 2
    let codes[3] = 48
  end
  if pass = 3
    let swing_level = 0
    let codes[1] = 1
    let codes[2] = 10
    let codes[3] = 35
    let codes[4] = 4
  end
  alter vswing dc = $&swing_level
  let k = 0
  while k < 5
    let rest = codes[k]
    let b = 0
    while b < 6
      let bit = rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
      let level = bit * vdd_level
      let source = 10 * k + b
      alter vcode$&source dc = $&level
      let b = b + 1
    end
    let k = k + 1
  end

  * four static symbols, msb then lsb
  let symbol = 0
  while symbol < 4
    let msb = floor(symbol / 2)
    let lsb = symbol - 2 * msb
    let high = 0.3 * msb
    let low = 0.3 - high
    alter vdmp dc = $&high
    alter vdmn dc = $&low
    let high = 0.3 * lsb
    let low = 0.3 - high
    alter vdlp dc = $&high
    alter vdln dc = $&low
    op
    let value = v(padp) - v(padn)
    let levels[symbol] = value
    let emitter = min(min(min(v(tm0), v(tl0)), min(v(tm1), v(tl1))), min(min(v(tm2), v(tl2)), min(min(v(tm3), v(tl3)), min(v(tm4), v(tl4)))))
    let vce = max(v(padp), v(padn)) - emitter
    let lv_node = max(max(max(v(xdac0.sm), v(xdac0.sl)), max(v(xdac1.sm), v(xdac1.sl))), max(max(v(xdac2.sm), v(xdac2.sl)), max(max(v(xdac3.sm), v(xdac3.sl)), max(v(xdac4.sm), v(xdac4.sl)))))
    echo "pass $&pass symbol $&symbol vdiff $&value vce_max $&vce lv_drain_max $&lv_node"
    let vce_worst = max(vce_worst, vce)
    let lv_worst = max(lv_worst, lv_node)
    let symbol = symbol + 1
  end
  let swing = levels[3] - levels[0]
  let step_a = levels[1] - levels[0]
  let step_b = levels[2] - levels[1]
  let step_c = levels[3] - levels[2]
  let ratio = min(min(step_a, step_b), step_c) / max(max(step_a, step_b), step_c)
  echo "pass $&pass swing_vppd $&swing level_ratio $&ratio"
  if pass = 0
    let full_swing = swing
  end
  if pass = 1
    let swing_share = swing / full_swing
    echo "short_swing_share $&swing_share"
  end
  if pass = 3
    let icc = -i(vvcc)
    let idd = -i(vvdd)
    echo "long_preset_supply icc $&icc idd $&idd"
  end
  let pass = pass + 1
end
echo "vce_max_all $&vce_worst lv_drain_max_all $&lv_worst"

* pad capacitance and return loss in the long preset, far end taken off
alter rfar 1e12
alter cfarp 1e-18
alter cfarn 1e-18
alter @iacp[acmag] = 1
ac lin 8 1e9 8e9
let c_pad = imag(1 / v(padp)) / (2 * pi * frequency)
let c_network = -imag(1 / v(qp)) / (2 * pi * frequency)
print frequency c_pad c_network
alter @iacn[acmag] = 1
ac lin 8 1e9 8e9
let z_diff = v(padp) - v(padn)
let reflection = (z_diff - 100) / (z_diff + 100)
let return_loss = -20 * log10(abs(reflection))
print frequency mag(z_diff) return_loss
alter @iacp[acmag] = 0
alter @iacn[acmag] = 0
alter rfar 100
alter cfarp 200f
alter cfarn 200f

* c(0) code sweep at the outer symbol, the other taps off, full swing
alter vdmp dc = 0.3
alter vdmn dc = 0
alter vdlp dc = 0.3
alter vdln dc = 0
let k = 0
while k < 5
  let b = 0
  while b < 6
    let source = 10 * k + b
    alter vcode$&source dc = 0
    let b = b + 1
  end
  let k = k + 1
end
let code = 0
while code < 64
  let rest = code
  let b = 0
  while b < 6
    let bit = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let level = bit * vdd_level
    let source = 30 + b
    alter vcode$&source dc = $&level
    let b = b + 1
  end
  op
  let value = v(padp) - v(padn)
  let sweep[code] = value
  let tail_m[code] = i(vitm3)
  let tail_l[code] = i(vitl3)
  let code = code + 1
end
let code = 1
while code < 64
  let step = 100 * (sweep[code] - sweep[code - 1]) / sweep[50]
  let value = sweep[code]
  let itm = tail_m[code]
  let itl = tail_l[code]
  echo "code $&code vdiff $&value step_pct $&step itm $&itm itl $&itl"
  let step_min = min(step_min, step)
  let step_max = max(step_max, step)
  if code < 51
    let step_min_50 = min(step_min_50, step)
    let step_max_50 = max(step_max_50, step)
  end
  if step < 0
    let reversals = reversals + 1
  end
  let code = code + 1
end
echo "code_steps_1_to_50 min $&step_min_50 max $&step_max_50"
echo "code_steps_1_to_63 min $&step_min max $&step_max nonmonotonic $&reversals"

* trim sweep at code 50
let rest = 50
let b = 0
while b < 6
  let bit = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let level = bit * vdd_level
  let source = 30 + b
  alter vcode$&source dc = $&level
  let b = b + 1
end
let trim = 0
while trim < 17
  let rest = trim
  let b = 0
  while b < 5
    let bit = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let level = bit * vdd_level
    alter vtrim$&b dc = $&level
    let b = b + 1
  end
  op
  let value = i(vitl3)
  let trim_tail[trim] = value
  let trim = trim + 1
end
let trim = 0
while trim < 17
  let value = trim_tail[trim]
  let scale = 100 * (trim_tail[trim] / trim_tail[8] - 1)
  echo "trim $&trim itl $&value change_pct $&scale"
  let trim = trim + 1
end
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $&vdd_level
alter vtrim4 dc = 0

* PAM4 pattern on the main tap at code 50
tran 1p 1300p
let vd = v(padp) - v(padn)
meas tran rise_10_90 trig vd val=-0.32 rise=1 targ vd val=0.32 rise=1
meas tran fall_90_10 trig vd val=0.32 fall=1 targ vd val=-0.32 fall=1
let vce_t = max(v(padp), v(padn)) - min(v(tm3), v(tl3))
meas tran vce_tran_max max vce_t from=100p to=1300p
meas tran level_1 find vd at=570p
meas tran level_2 find vd at=695p
meas tran level_0 find vd at=820p
meas tran level_3 find vd at=945p
quit
.endc

.end
