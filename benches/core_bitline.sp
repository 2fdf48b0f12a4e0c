bitline regulation of the drawn column core, 1 to 16 active cells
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

* ACTIVATIONS
vact0 act0_src 0 {(nact > 0) ? vdd : 0}
ract0 act0_src act0 1k
vact1 act1_src 0 {(nact > 1) ? vdd : 0}
ract1 act1_src act1 1k
vact2 act2_src 0 {(nact > 2) ? vdd : 0}
ract2 act2_src act2 1k
vact3 act3_src 0 {(nact > 3) ? vdd : 0}
ract3 act3_src act3 1k
vact4 act4_src 0 {(nact > 4) ? vdd : 0}
ract4 act4_src act4 1k
vact5 act5_src 0 {(nact > 5) ? vdd : 0}
ract5 act5_src act5 1k
vact6 act6_src 0 {(nact > 6) ? vdd : 0}
ract6 act6_src act6 1k
vact7 act7_src 0 {(nact > 7) ? vdd : 0}
ract7 act7_src act7 1k
vact8 act8_src 0 {(nact > 8) ? vdd : 0}
ract8 act8_src act8 1k
vact9 act9_src 0 {(nact > 9) ? vdd : 0}
ract9 act9_src act9 1k
vact10 act10_src 0 {(nact > 10) ? vdd : 0}
ract10 act10_src act10 1k
vact11 act11_src 0 {(nact > 11) ? vdd : 0}
ract11 act11_src act11 1k
vact12 act12_src 0 {(nact > 12) ? vdd : 0}
ract12 act12_src act12 1k
vact13 act13_src 0 {(nact > 13) ? vdd : 0}
ract13 act13_src act13 1k
vact14 act14_src 0 {(nact > 14) ? vdd : 0}
ract14 act14_src act14 1k
vact15 act15_src 0 {(nact > 15) ? vdd : 0}
ract15 act15_src act15 1k

* WRITE PORT IDLE
vwl wl_src 0 0
rwl0 wl_src wl0 1k
rwl1 wl_src wl1 1k
rwl2 wl_src wl2 1k
rwl3 wl_src wl3 1k
rwl4 wl_src wl4 1k
rwl5 wl_src wl5 1k
rwl6 wl_src wl6 1k
rwl7 wl_src wl7 1k
rwl8 wl_src wl8 1k
rwl9 wl_src wl9 1k
rwl10 wl_src wl10 1k
rwl11 wl_src wl11 1k
rwl12 wl_src wl12 1k
rwl13 wl_src wl13 1k
rwl14 wl_src wl14 1k
rwl15 wl_src wl15 1k
vwbl wbl_src 0 {vdd}
rwbl wbl_src wbl 1k
rwblb wbl_src wblb 1k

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

* LATCH STATES
* Every count of active cells is a short transient from an operating point with these held, so the
* latches start written and are checked at the end.
.ic v(xcore.xcell0_q)={vdd} v(xcore.xcell0_qb)=0 v(xcore.xcell1_q)={vdd} v(xcore.xcell1_qb)=0 v(xcore.xcell2_q)={vdd} v(xcore.xcell2_qb)=0 v(xcore.xcell3_q)={vdd} v(xcore.xcell3_qb)=0 v(xcore.xcell4_q)={vdd} v(xcore.xcell4_qb)=0 v(xcore.xcell5_q)={vdd} v(xcore.xcell5_qb)=0 v(xcore.xcell6_q)={vdd} v(xcore.xcell6_qb)=0 v(xcore.xcell7_q)={vdd} v(xcore.xcell7_qb)=0 v(xcore.xcell8_q)={vdd} v(xcore.xcell8_qb)=0 v(xcore.xcell9_q)={vdd} v(xcore.xcell9_qb)=0 v(xcore.xcell10_q)={vdd} v(xcore.xcell10_qb)=0 v(xcore.xcell11_q)={vdd} v(xcore.xcell11_qb)=0 v(xcore.xcell12_q)={vdd} v(xcore.xcell12_qb)=0 v(xcore.xcell13_q)={vdd} v(xcore.xcell13_qb)=0 v(xcore.xcell14_q)={vdd} v(xcore.xcell14_qb)=0 v(xcore.xcell15_q)={vdd} v(xcore.xcell15_qb)=0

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
