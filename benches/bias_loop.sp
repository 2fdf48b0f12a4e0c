bias loop gain of the replica bias and the column core

* Analog pins and their drivers:
*   iref  1.0 uA drawn out of the pin, 100 MOhm and 1 pF of source impedance
*   range fast from a logic level behind 1 kOhm
*   act   all low behind 1 kOhm
*   wl, wbl, wblb  a write of ones held through the operating point, each behind 1 kOhm
*   col_cd  loaded by the cascode_mirror input, trim pins low behind 1 kOhm
*   ref_cd, can_cd and the mirror output  into a 1.0 V mid-range level behind 1 kOhm
*   vb  the loop break: bias_cd and the replica_bias output (vb_out) reach the stack gates (vb)
*       through lbreak, and AC enters vb through cinject

* SUPPLIES
vdd_core vdd_core 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_load vdd_load 0 {vdd}

* BIAS
xbias iref range vb_out vbp vcp vcn vdd_bias 0 replica_bias
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 1p
vrange range_src 0 {fast*vdd}
rrange range_src range 1k

* CORE
xcore col_cd col_amp col_amp ref_cd can_cd vb_out vb vbp vcn
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wbl wblb vdd_core 0 column_core

* VB LOOP BREAK
lbreak vb_out vb 1g
cinject inject vb 1
vinject inject 0 dc 0 ac 1

* GATE LOAD REPLICA
* vb_out must carry the whole vb net, which the break leaves on the driven side: the gates of the
* 34 stacks of the core and the wiring inside and outside the core
xgate0 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate1 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate2 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate3 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate4 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate5 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate6 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate7 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate8 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate9 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate10 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate11 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate12 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate13 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate14 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate15 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate16 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate17 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate18 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate19 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate20 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate21 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate22 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate23 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate24 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate25 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate26 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate27 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate28 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate29 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate30 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate31 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate32 gate_bl vdd_core vdd_core vb_out 0 read_stack
xgate33 gate_bl vdd_core vdd_core vb_out 0 read_stack
vgate_bl gate_bl 0 0.4
cw_vb_core_replica vb_out 0 40f  $ wiring estimate, replica of the core's own vb line
cw_vb vb_out 0 40f

* BIAS CLAMP REPLICA
* The bias and reference clamps close their own loops inside the core, so a copy of each is
* broken here instead. Their cascode drains sit on fixed levels, and their stacks follow vb.
xclamp_bias_rep bbl_rep vdd_core bias_amp_rep bias_cg_rep vbp vdd_core 0 clamp
xbias_rep0 bbl_rep vdd_core vdd_core vb 0 read_stack
xbias_rep1 bbl_rep vdd_core vdd_core vb 0 read_stack
xbias_rep2 bbl_rep vdd_core vdd_core vb 0 read_stack
xbias_rep3 bbl_rep vdd_core vdd_core vb 0 read_stack
xbias_rep4 bbl_rep vdd_core vdd_core vb 0 read_stack
xbias_rep5 bbl_rep vdd_core vdd_core vb 0 read_stack
xbias_rep6 bbl_rep vdd_core vdd_core vb 0 read_stack
xbias_rep7 bbl_rep vdd_core vdd_core vb 0 read_stack
cw_bbl_rep bbl_rep 0 12f
lbreak_bias bias_amp_rep bias_cg_rep 1g
cinject_bias inject_bias bias_cg_rep 1
vinject_bias inject_bias 0 dc 0 ac 0

* REFERENCE CLAMP REPLICA
xclamp_ref_rep rbl_rep mid_src ref_amp_rep ref_cg_rep vbp vdd_core 0 clamp
xref_rep0 rbl_rep vdd_core vdd_core vb 0 read_stack
xref_rep1 rbl_rep vdd_core vdd_core vb 0 read_stack
xref_rep2 rbl_rep vdd_core vdd_core vb 0 read_stack
xref_rep3 rbl_rep vdd_core vdd_core vb 0 read_stack
xref_rep4 rbl_rep vdd_core vdd_core vb 0 read_stack
xref_rep5 rbl_rep vdd_core vdd_core vb 0 read_stack
xref_rep6 rbl_rep vdd_core vdd_core vb 0 read_stack
xref_rep7 rbl_rep vdd_core vdd_core vb 0 read_stack
cw_rbl_rep rbl_rep 0 12f
lbreak_ref ref_amp_rep ref_cg_rep 1g
cinject_ref inject_ref ref_cg_rep 1
vinject_ref inject_ref 0 dc 0 ac 0

* ACTIVATIONS
* all low
.param nact = 0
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
cw_vbp vbp 0 30f
cw_vcp vcp 0 20f
cw_col_out col_out 0 20f

.control
set num_threads=1
save v(vdd_core) v(vb) v(vb_out) v(bias_amp_rep) v(bias_cg_rep) v(ref_amp_rep) v(ref_cg_rep) v(xcore.xcell0_q) v(xcore.xcell1_q) v(xcore.xcell2_q) v(xcore.xcell3_q) v(xcore.xcell4_q) v(xcore.xcell5_q) v(xcore.xcell6_q) v(xcore.xcell7_q) v(xcore.xcell8_q) v(xcore.xcell9_q) v(xcore.xcell10_q) v(xcore.xcell11_q) v(xcore.xcell12_q) v(xcore.xcell13_q) v(xcore.xcell14_q) v(xcore.xcell15_q)
let pm = vector(3)
let ugf = vector(3)
let n = 0
op
let ones = (v(xcore.xcell0_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell1_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell2_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell3_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell4_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell5_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell6_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell7_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell8_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell9_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell10_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell11_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell12_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell13_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell14_q) gt 0.5*v(vdd_core)) + (v(xcore.xcell15_q) gt 0.5*v(vdd_core))
let bad = 16 - ones
echo "latch_errors = $&bad"
let vb_mv = 1000 * v(vb)
echo "vb_mv = $&vb_mv"

* vb loop, then the two clamp replicas, one source at a time
while n < 3
  if n eq 0
    alter vinject acmag=1
    alter vinject_bias acmag=0
    alter vinject_ref acmag=0
  end
  if n eq 1
    alter vinject acmag=0
    alter vinject_bias acmag=1
  end
  if n eq 2
    alter vinject_bias acmag=0
    alter vinject_ref acmag=1
  end
  ac dec 40 1k 10g
  if n eq 0
    let gain = -v(vb_out) / v(vb)
  end
  if n eq 1
    let gain = -v(bias_amp_rep) / v(bias_cg_rep)
  end
  if n eq 2
    let gain = -v(ref_amp_rep) / v(ref_cg_rep)
  end
  let mag = abs(gain)
  let phase = 180 / pi * cph(gain)
  let ugf_hz = -1
  let phase_u = 0
  meas ac ugf_hz when mag=1 fall=1
  if ugf_hz gt 0
    meas ac phase_u find phase at=ugf_hz
    let pm[n] = 180 + phase_u
    let ugf[n] = ugf_hz / 1e6
  else
    let pm[n] = -999
    let ugf[n] = -1
  end
  let n = n + 1
end
let n = 0
while n < 3
  let p = pm[n]
  let u = ugf[n]
  if n eq 0
    echo "vb loop"
  end
  if n eq 1
    echo "bias clamp replica"
  end
  if n eq 2
    echo "reference clamp replica"
  end
  echo "pm_deg = $&p"
  echo "ugf_mhz = $&u"
  let n = n + 1
end
.endc
.end
