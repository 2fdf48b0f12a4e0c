clamp loop gain of the column core, 0 to 16 active cells

* Analog pins and their drivers:
*   iref  1.0 uA drawn out of the pin, 100 MOhm and 1 pF of source impedance
*   range fast from a logic level behind 1 kOhm
*   act   logic levels behind 1 kOhm each, the first nact high
*   wl, wbl, wblb  a write of ones held through the operating point, each behind 1 kOhm
*   col_cd  loaded by the cascode_mirror input, trim pins low behind 1 kOhm
*   ref_cd, can_cd and the mirror output  into a 1.0 V mid-range level behind 1 kOhm
*   col_amp, col_cg  the loop break: DC through lbreak, AC into col_cg through cinject

.param nact=8

* SUPPLIES
vdd_core vdd_core 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_load vdd_load 0 {vdd}

* BIAS
xbias iref range vb vbp vcp vcn vdd_bias 0 replica_bias
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 1p
vrange range_src 0 {fast*vdd}
rrange range_src range 1k

* CORE
xcore col_cd col_amp col_cg ref_cd can_cd vb vb vbp vcn
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wbl wblb vdd_core 0 column_core

* LOOP BREAK
* col_amp no longer carries the cascode gate, about 15 fF beside the 208 fF compensation.
lbreak col_amp col_cg 1g
cinject inject col_cg 1
vinject inject 0 dc 0 ac 1

.include $ROOT/benches/activations.sp

.include $ROOT/benches/write_ones.sp

* COLUMN MIRROR
xmirror col_cd col_out vcp trim0 trim1 trim2 trim3 vdd_load 0 cascode_mirror
vtrim trim_src 0 0
rtrim0 trim_src trim0 1k
rtrim1 trim_src trim1 1k
rtrim2 trim_src trim2 1k
rtrim3 trim_src trim3 1k
vmid mid_src 0 1.0  $ integrator at mid-range
rout mid_src col_out 1k
rref mid_src ref_cd 1k
rcan mid_src can_cd 1k

* WIRING ESTIMATES
cw_col_cd col_cd 0 15f
cw_vb vb 0 40f
cw_vbp vbp 0 30f
cw_vcp vcp 0 20f
cw_col_out col_out 0 20f

* Direct Newton never converges from the default start here, so the operating points go
* straight to gmin stepping.
.options noopiter
.control
set num_threads=1
save v(vdd_core) v(col_amp) v(col_cg) v(xcore.xcell0_q) v(xcore.xcell1_q) v(xcore.xcell2_q) v(xcore.xcell3_q) v(xcore.xcell4_q) v(xcore.xcell5_q) v(xcore.xcell6_q) v(xcore.xcell7_q) v(xcore.xcell8_q) v(xcore.xcell9_q) v(xcore.xcell10_q) v(xcore.xcell11_q) v(xcore.xcell12_q) v(xcore.xcell13_q) v(xcore.xcell14_q) v(xcore.xcell15_q)
set wr_singlescale
set wr_vecnames
let pm = vector(17)
let ugf = vector(17)
let bad = 0
let k = 0
while k <= 16
  alterparam nact = $&k
  reset
  op
  let ones = (v(xcore.xcell0_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell1_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell2_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell3_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell4_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell5_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell6_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell7_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell8_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell9_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell10_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell11_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell12_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell13_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell14_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell15_q) gt 0.5*v(vdd_core))
  if ones lt 16
    let bad = bad + 1
  end
  ac dec 40 1k 10g
  let gain = -v(col_amp) / v(col_cg)
  let mag = abs(gain)
  let phase = 180 / pi * cph(gain)
  * loop gain for the datasheet, 1 and 16 cells
  if k eq 1
    let gain_db = db(gain)
    wrdata loop_gain_1.dat gain_db phase
  end
  if k eq 16
    let gain_db = db(gain)
    wrdata loop_gain_16.dat gain_db phase
  end
  let ugf_hz = -1
  let phase_u = 0
  meas ac ugf_hz when mag=1 fall=1
  if ugf_hz gt 0
    meas ac phase_u find phase at=ugf_hz
    let pm[k] = 180 + phase_u
    let ugf[k] = ugf_hz / 1e6
  else
    let pm[k] = -999
    let ugf[k] = -1
  end
  let k = k + 1
end
* zero products, only the keep-alive stack on the bitline
let p = pm[0]
let u = ugf[0]
echo "pm0_deg = $&p"
echo "ugf0_mhz = $&u"
let k = 1
while k <= 16
  let p = pm[k]
  let u = ugf[k]
  echo "pm_deg = $&p"
  echo "ugf_mhz = $&u"
  let k = k + 1
end
echo "latch_errors = $&bad"
.endc
.end
