bitline regulation of the column core, 1 to 16 active cells
.include $ROOT/circuits/replica_bias.sp
.include $ROOT/circuits/cascode_mirror.sp

* Analog pins and their drivers:
*   iref  1.0 uA drawn out of the pin, 100 MOhm and 1 pF of source impedance
*   range fast from a logic level behind 1 kOhm
*   act   logic levels behind 1 kOhm each, the first nact high
*   wl    held low behind 1 kOhm, wbl and wblb held high behind 1 kOhm (write port idle)
*   col_cd  loaded by the cascode_mirror input, trim pins low behind 1 kOhm
*   ref_cd, can_cd and the mirror output  into a 1.0 V mid-range level behind 1 kOhm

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
xcore col_cd col_amp col_amp ref_cd can_cd vb vb vbp vcn
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wbl wblb vdd_core 0 column_core

.include $ROOT/benches/activations.sp

.include $ROOT/benches/write_idle.sp

* COLUMN MIRROR
* Trim at zero. The output goes into the integrator, held at mid-range.
xmirror col_cd col_out vcp trim0 trim1 trim2 trim3 vdd_load 0 cascode_mirror
vtrim trim_src 0 0
rtrim0 trim_src trim0 1k
rtrim1 trim_src trim1 1k
rtrim2 trim_src trim2 1k
rtrim3 trim_src trim3 1k
rout mid_src col_out 1k

* REFERENCE AND CANCEL LOADS
vmid mid_src 0 1.0  $ integrator at mid-range
rref mid_src ref_cd 1k
rcan mid_src can_cd 1k

* WIRING ESTIMATES
cw_col_cd col_cd 0 15f
cw_vb vb 0 40f
cw_vbp vbp 0 30f
cw_vcp vcp 0 20f
cw_col_out col_out 0 20f

.include $ROOT/benches/latch_ones.sp

* Direct Newton fails at nearly every point here, so the operating points go straight to
* gmin stepping.
.options noopiter
.control
set num_threads=1
save v(vdd_core) v(xcore.bl)
save v(xcore.xcell0_q) v(xcore.xcell1_q) v(xcore.xcell2_q) v(xcore.xcell3_q) v(xcore.xcell4_q) v(xcore.xcell5_q) v(xcore.xcell6_q) v(xcore.xcell7_q) v(xcore.xcell8_q) v(xcore.xcell9_q) v(xcore.xcell10_q) v(xcore.xcell11_q) v(xcore.xcell12_q) v(xcore.xcell13_q) v(xcore.xcell14_q) v(xcore.xcell15_q)
let vbl = vector(17)
let bad = 0
let k = 1
while k <= 16
  alterparam nact = $&k
  reset
  tran 5n 1u
  let last = length(time) - 1
  let vdd_now = v(vdd_core)[last]
  let ones = (v(xcore.xcell0_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell1_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell2_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell3_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell4_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell5_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell6_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell7_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell8_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell9_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell10_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell11_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell12_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell13_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell14_q)[last] gt 0.5*vdd_now) + (v(xcore.xcell15_q)[last] gt 0.5*vdd_now)
  if ones lt 16
    let bad = bad + 1
  end
  let vbl[k] = v(xcore.bl)[last]
  let k = k + 1
end
let k = 1
while k <= 16
  let dv = 1000 * abs(vbl[k] - vbl[8])
  echo "dvbl_mv = $&dv"
  let k = k + 1
end
let v1 = 1000 * vbl[1]
let v16 = 1000 * vbl[16]
echo "vbl_1_mv = $&v1"
echo "vbl_16_mv = $&v16"
echo "latch_errors = $&bad"
.endc
.end
