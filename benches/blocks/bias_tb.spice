bias_tb: bias start-up and static operating point with the lane's loads on vbt and vbd

* run in a folder holding corner.spice and the kit .spiceinit (benches/corner_header.py)
.include corner.spice
.include ../../circuits/bias.spice
.include ../../circuits/tail_dac.spice

* swing bit, 1 = 60% swing
.param high=1

* supplies and reference, ramped from zero as in the lane run
* The dc values are used by the operating point, the ramps by the uic transient.
vvcc vcc 0 dc {vcc} pwl(0 0 0.5n {vcc})
vvdd vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})
iiref vcc iref 100u
riref vcc iref 1meg
eswing swing 0 vdd 0 {high}
xbias vcc vdd 0 iref swing vbt vbd bias

* tails on vbt, 0.5 pF of gate
xtail ntail vbt 0 0 sg13_lv_nmos w=150u l=0.5u ng=30 as=25.5p ad=25.5p ps=180u pd=180u
vtail ntail_src 0 dc 0.5 pwl(0 0 0.5n 0.5)
rtail ntail_src ntail 1

* one 1 um tail at VDS of 1 V, the figure of the bias line contract
xprobe nprobe vbt 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vprobe nprobe 0 dc 1.0 pwl(0 0 0.5n 1.0)

* the five tail DACs as tx_slice wires them, short preset codes, trim 8
xdacm3 vcc vdd 0 vbd 0 0 0 0 0 0 0 0 0 vdd 0 tmm3 tlm3 tail_dac wcas=40
xdacm2 vcc vdd 0 vbd 0 0 0 0 0 0 0 0 0 vdd 0 tmm2 tlm2 tail_dac wcas=80
xdacm1 vcc vdd 0 vbd 0 vdd 0 0 0 0 0 0 0 vdd 0 tmm1 tlm1 tail_dac wcas=200
xdac0 vcc vdd 0 vbd 0 0 0 0 vdd vdd 0 0 0 vdd 0 tm0 tl0 tail_dac wcas=600
xdacp1 vcc vdd 0 vbd 0 0 0 0 0 0 0 0 0 vdd 0 tmp1 tlp1 tail_dac wcas=60

* DAC outputs held near 1 V, where the output pairs' emitters sit
vhold hold 0 dc 1.0 pwl(0 0 0.5n 1.0)
rtmm3 hold tmm3 10
rtlm3 hold tlm3 10
rtmm2 hold tmm2 10
rtlm2 hold tlm2 10
rtmm1 hold tmm1 10
rtlm1 hold tlm1 10
vtm0 hold tm0_src 0
rtm0 tm0_src tm0 10
vtl0 hold tl0_src 0
rtl0 tl0_src tl0 10
rtmp1 hold tmp1 10
rtlp1 hold tlp1 10

.control
set num_threads=1
set wr_vecnames

* Both swing states in one run. Each state gets its operating point first,
* which is the final value the start-up transient is judged against.
foreach state 1 0
  alterparam high=$state
  reset

  op
  let tail_ua = -i(vtail) / 150 * 1e6
  let probe_ua = -i(vprobe) * 1e6
  let dac0_ma = (i(vtm0) + i(vtl0)) * 1e3
  print v(vbt) v(vbd) v(iref) tail_ua probe_ua dac0_ma
  let vbt_op = v(vbt)
  let vbd_op = v(vbd)
  set vbt_final = "$&vbt_op"
  set vbd_final = "$&vbd_op"

  * 1 ps steps over 10 ns, the first half of a lane run
  tran 1p 10n 0 2p uic
  let bad_vbt = abs(v(vbt) / $vbt_final - 1) gt 0.01
  let bad_vbd = abs(v(vbd) / $vbd_final - 1) gt 0.01
  let settle_vbt_ns = vecmax(time * bad_vbt) * 1e9
  let settle_vbd_ns = vecmax(time * bad_vbd) * 1e9
  meas tran vbt_2n5 find v(vbt) at=2.5n
  meas tran vbd_2n5 find v(vbd) at=2.5n
  meas tran vbt_10n find v(vbt) at=10n
  meas tran vbd_10n find v(vbd) at=10n
  echo "swing $state: vbt $vbt_final V, vbd $vbd_final V at the operating point"
  print settle_vbt_ns settle_vbd_ns
  wrdata bias_tb_swing$state.dat v(vbt) v(vbd) v(iref)
end
.endc

.end
