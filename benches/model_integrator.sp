model integrator: the column's charge on vint against its DC currents, with the sequencer's cancel window

.param tclk = {fast > 0.5 ? 20n : 80n}
.param nact = 16
.param tedge = 100p
.param e0 = {tclk}
.param e6 = {e0 + 6*tclk}
.param e8 = {e6 + 2*tclk}
* The cancel window ends on a falling edge, as the sequencer ends it.
.param ncancel = 12.5
.param e21 = {e8 + ncancel*tclk}
.param e22 = {e0 + 22*tclk}
.param eend = {e22 + (2*nact + 2)*tclk}
.param erst = {eend + tclk}
.param tstop = {erst + 6*tclk + tclk/2}

* SUPPLY
vdd vdd 0 {vdd}

* SEQUENCER OUTPUTS
* pulse sources behind 1 kOhm, 100 ps edges, one clock of idle reset before E0
vrst rst_src 0 pwl(0 {vdd} {e6} {vdd} {e6 + tedge} 0 {erst} 0 {erst + tedge} {vdd})
vint_en int_src 0 pwl(0 0 {e6} 0 {e6 + tedge} {vdd} {e22} {vdd} {e22 + tedge} 0)
vcan_en can_src 0 pwl(0 0 {e8} 0 {e8 + tedge} {vdd} {e21} {vdd} {e21 + tedge} 0)
vdeint_en deint_src 0 pwl(0 0 {e22} 0 {e22 + tedge} {vdd} {eend} {vdd} {eend + tedge} 0)
rrst rst_src rst_int 1k
rint int_src int_en 1k
rcan can_src can_en 1k
rdeint deint_src deint_en 1k

* THRESHOLD
* 0.70 V behind 1 kOhm, 10 pF at the pin
vth vth_src 0 0.7
rth vth_src vth 1k
cth vth 0 10p

* COLUMN, REFERENCE AND CANCEL
* Bias, drawn core and mirror as in the ratio sweep, all weights 1, the first nact activations high
* BIAS
* iref: the chip's bias sink draws 1.0 uA out of the pin, 100 MOhm and 1 pF of its own.
xbias iref range vb vbp vcp vcn vdd 0 replica_bias
ibias iref 0 1u
ribias iref 0 100meg
cibias iref 0 1p
vrange range_source 0 {fast * vdd}
rrange range_source range 1k

* CORE
xcore col_cd col_amp col_amp ref_cd can_cd vb vb vbp vcn
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wbl wblb vdd 0 column_core

.include $ROOT/benches/activations.sp

.include $ROOT/benches/write_idle.sp

* MIRROR
xmirror col_cd col_drain vcp trim0 trim1 trim2 trim3 vdd 0 cascode_mirror
.include $ROOT/benches/trim_pins.sp

* WIRING ESTIMATES
cw_col_cd col_cd 0 15f
cw_vb vb 0 40f
cw_vbp vbp 0 30f
cw_vcp vcp 0 20f
cw_vcn vcn 0 20f

.include $ROOT/benches/latch_ones.sp

* CURRENT SENSES
vcolsense col_drain col 0
vrefsense ref ref_cd 0
vcansense can can_cd 0

* timing values for the control section
vpclk pclk 0 {tclk}
vpe6 pe6 0 {e6}
vpe8 pe8 0 {e8}
vpe21 pe21 0 {e21}
vpe22 pe22 0 {e22}
vpend pend 0 {eend}
vperst perst 0 {erst}

xdut col ref can vint vth rst_int int_en can_en deint_en vdd 0 integrator

.csparam tclk_cs = {tclk}
.csparam ncancel_cs = {ncancel}

.control
set num_threads=1

* B(k): the de-integration line at its starting edge less vth, in counts of the de-integration slope.
* q_col and q_can: charge of the column and cancel over their windows at the currents they carry into
* their dump nodes just before integration, in counts of the reference current a clock taken the same way.
* Read at DC, they hold every charge that the mirror's own drain and the steered nodes keep from vint.
foreach k 16 1
  alterparam nact = $k
  reset
  * tstop for this nact, erst + 6.5 clocks with erst = (26 + 2 nact) clocks. An eighth of a clock as
  * the largest step reads b within 0.001 count of a fortieth.
  let tstop = tclk_cs*(32.5 + 2*$k)
  let tmax = tclk_cs/8
  save vint vth pclk pe6 pe8 pe21 pe22 pend i(vcolsense) i(vcansense) i(vrefsense)
  tran 10p $&tstop 0 $&tmax
  let tclk = v(pclk)[0]
  let t6 = v(pe6)[0]
  let t8 = v(pe8)[0]
  let t22 = v(pe22)[0]
  let te = t22 + tclk
  let tf = t22 + 3*tclk
  foreach name ve vf vthe qcol qcan qref
    let $name = -1e9
  end
  let tdump = t6 - tclk/4
  meas tran ve find v(vint) at=$&te
  meas tran vf find v(vint) at=$&tf
  meas tran vthe find v(vth) at=$&t22
  meas tran qcol find i(vcolsense) at=$&tdump
  meas tran qcan find i(vcansense) at=$&tdump
  meas tran qref find i(vrefsense) at=$&tdump
  foreach name ve vf vthe qcol qcan qref
    if $name lt -1e8
      echo "error: measurement $name failed at k = $k"
    end
  end
  let count = (ve - vf)/2
  let deint_line = ve + count
  let b = (deint_line - vthe)/count
  let q_col = 16*qcol/qref
  let q_can = ncancel_cs*qcan/qref
  echo "b_k$k = $&b"
  echo "qcol_k$k = $&q_col"
  echo "qcan_k$k = $&q_can"
  echo "count_v_k$k = $&count"
end
quit
.endc
.end
