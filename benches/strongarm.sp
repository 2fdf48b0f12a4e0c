strongarm comparator decision, hold, kickback, offset and lag on the falling ramp

* Pin drives
*   clk: pulse source, 100 ps edges, the range's clock, behind 1 kOhm (the column clock)
*   range: logic level behind 1 kOhm, {fast}
*   en:  logic level behind 1 kOhm, rising 0.3 ns after the clock edge before the first counted strobe
*        (deint_en from a sequencer flop)
*   vbp: two 2/2 pfet_01v8 diodes carrying the 1.0 uA iref sink (the replica bias input)
*   inn: 0.70 V source behind 1 kOhm (the chip's vth pin)
*   inp: PWL source behind 1 kOhm with 8 pF to ground (the integrator capacitor)
*   q:   loaded by the D input of a sky130_fd_sc_hd__dfrtn_1, as in the sequencer

.param tclk = {fast > 0.5 ? 20n : 80n}
.param slope = {20m / tclk}

* DECISION CASES
* Offsets of inp from inn, one strobe each. The sign alternates so that q toggles on every
* measured strobe. d0 comes before en rises and is not counted, so d1 is the first strobe
* one clock after enable.
.param d0=-20m d1=1m d2=-1m d3=20m d4=-1m d5=1m d6=-20m d7=1m d8=-20m d9=20m d10=-20m

* The source steps 2.3 ns after each rising edge, once the decision is latched, to a
* pre-emphasis level and 2 ns later to the target, so the 8 ns RC of the inp node lands on
* the target well before the next strobe.
.param vcm=0.70 a={exp(-2/8)}
.param p1={(d1-a*d0)/(1-a)} p2={(d2-a*d1)/(1-a)} p3={(d3-a*d2)/(1-a)} p4={(d4-a*d3)/(1-a)}
.param p5={(d5-a*d4)/(1-a)} p6={(d6-a*d5)/(1-a)} p7={(d7-a*d6)/(1-a)} p8={(d8-a*d7)/(1-a)}
.param p9={(d9-a*d8)/(1-a)} p10={(d10-a*d9)/(1-a)}

* SEARCH CASES
* search = 0 runs the decision cases. search = 1 holds the decision source at zero and adds a
* ramp that reaches vcm + target at the third strobe after enable, falling at ramp_on times the
* range's de-integration slope (zero for the static offset).
.param search=0 target=0 ramp_on=0 shift=0
* decisions = 0 runs the offset and lag searches alone, for the model's block figures. A mismatch
* sample of this bench runs the offset search alone, which is all that the offset row reads.
.param decisions={MC_MM_SWITCH > 0.5 ? 0 : 1}
.param lag_search={MC_MM_SWITCH > 0.5 ? 0 : 1}
.param keep={1 - search}
.param tmeasure={10n + 3 * tclk}
.param ramp_stop={tmeasure + 5n}
.param ramp_start_level={search * (target + ramp_on * slope * (tmeasure - 8n))}
.param ramp_stop_level={search * (target - ramp_on * slope * (8n + 5n))}

* SUPPLIES
* vdd feeds the comparator alone, so idd_ua is its own current
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* CLOCK AND ENABLE
vclk clksrc 0 pulse(0 {vdd} 10n 100p 100p {tclk / 2 - 100p} {tclk})
rclk clksrc clk 1k
ven ensrc 0 pwl(0 0 10.3n 0 10.4n {vdd})
ren ensrc en 1k
vrange rangesrc 0 {fast * vdd}
rrange rangesrc range 1k

* BIAS
* 100 MOhm and 1 pF of the chip's bias sink, 30 fF of vbp wiring
ibias iref 0 1u
ribias iref 0 100meg
cibias iref 0 1p
xdiode0 iref iref vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode1 iref iref vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rvbp iref vbp 1
cw_vbp vbp 0 30f

* INPUTS
vinn innsrc 0 {vcm}
rinn innsrc inn 1k
vinp inpsrc rampsrc pwl(0 {keep*d0}
+ {10n + 0*tclk + 2.3n} {keep*d0} {10n + 0*tclk + 2.4n} {keep*p1} {10n + 0*tclk + 4.3n} {keep*p1} {10n + 0*tclk + 4.4n} {keep*d1}
+ {10n + 1*tclk + 2.3n} {keep*d1} {10n + 1*tclk + 2.4n} {keep*p2} {10n + 1*tclk + 4.3n} {keep*p2} {10n + 1*tclk + 4.4n} {keep*d2}
+ {10n + 2*tclk + 2.3n} {keep*d2} {10n + 2*tclk + 2.4n} {keep*p3} {10n + 2*tclk + 4.3n} {keep*p3} {10n + 2*tclk + 4.4n} {keep*d3}
+ {10n + 3*tclk + 2.3n} {keep*d3} {10n + 3*tclk + 2.4n} {keep*p4} {10n + 3*tclk + 4.3n} {keep*p4} {10n + 3*tclk + 4.4n} {keep*d4}
+ {10n + 4*tclk + 2.3n} {keep*d4} {10n + 4*tclk + 2.4n} {keep*p5} {10n + 4*tclk + 4.3n} {keep*p5} {10n + 4*tclk + 4.4n} {keep*d5}
+ {10n + 5*tclk + 2.3n} {keep*d5} {10n + 5*tclk + 2.4n} {keep*p6} {10n + 5*tclk + 4.3n} {keep*p6} {10n + 5*tclk + 4.4n} {keep*d6}
+ {10n + 6*tclk + 2.3n} {keep*d6} {10n + 6*tclk + 2.4n} {keep*p7} {10n + 6*tclk + 4.3n} {keep*p7} {10n + 6*tclk + 4.4n} {keep*d7}
+ {10n + 7*tclk + 2.3n} {keep*d7} {10n + 7*tclk + 2.4n} {keep*p8} {10n + 7*tclk + 4.3n} {keep*p8} {10n + 7*tclk + 4.4n} {keep*d8}
+ {10n + 8*tclk + 2.3n} {keep*d8} {10n + 8*tclk + 2.4n} {keep*p9} {10n + 8*tclk + 4.3n} {keep*p9} {10n + 8*tclk + 4.4n} {keep*d9}
+ {10n + 9*tclk + 2.3n} {keep*d9} {10n + 9*tclk + 2.4n} {keep*p10} {10n + 9*tclk + 4.3n} {keep*p10} {10n + 9*tclk + 4.4n} {keep*d10})
* The inp node trails the ramp by its 8 ns RC, so the source runs 8 ns of slope lower.
vramp rampsrc 0 pwl(0 {vcm + ramp_start_level} {ramp_stop} {vcm + ramp_stop_level})
rinp inpsrc inp 1k
cint inp 0 8p

* DEVICE UNDER TEST AND LOAD
* vshift is zero but for the last search, where it lowers the comparator's inn by a known 3 mV.
vshift inn inn_dut {shift}
xdut inp inn_dut clk en range vbp q vdd vss strongarm
vrst rstsrc 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstsrc rst_n 1k
xload clk q rst_n vss vss vddl vddl qff sky130_fd_sc_hd__dfrtn_1

* The latch starts at q = 0, the opposite of the first counted decision.
.ic v(xdut.qs)=0 v(xdut.qr)={vdd}

.csparam tclk_cs={tclk}
.csparam supply_cs={vdd}
.csparam decisions_cs={decisions}
.csparam lag_search_cs={lag_search}

.control
set num_threads=1
save clk q qff inp inn vdd#branch

* Vectors made before the first transient live in the const plot and are seen from every
* later plot, so the search state is set up here and written as const.name.
let period = tclk_cs
let half = supply_cs/2
let tstrobe = 10e-9 + 3*period + 50e-12
let tread = tstrobe + 9e-9
let tsearch = tstrobe + 10e-9
let results = vector(3)
let search_ok = 1
let pass = 0
let low = 0
let high = 0
let middle = 0
let seen_low = 0
let seen_high = 0
let vin_low = 0
let vin_high = 0
let step = 0
let decisions = decisions_cs
let last_pass = lag_search_cs*(1 + decisions_cs)

* DECISION CASES
if decisions eq 1
let tstop = 10e-9 + 11*period + 2e-9
* Steps of at most 50 ps keep the delays within 1.1 % of those at 10 ps (tt_27C_1v80).
tran 10p $&tstop 0 50p

let vsup = supply_cs
let offset = vector(11)
let offset[0] = -20
let offset[1] = 1
let offset[2] = -1
let offset[3] = 20
let offset[4] = -1
let offset[5] = 1
let offset[6] = -20
let offset[7] = 1
let offset[8] = -20
let offset[9] = 20
let offset[10] = -20

let errors = 0
let hold_ok = 1
let kick_max = 0
let worst_delay = 0
let k = 1
while k le 10
  let trise = 10e-9 + period*k
  let tfall = trise + period/2
  let tnext = trise + period - 0.1e-9
  let twin = trise - 2e-9
  let tdec = trise + 9e-9
  let tkick = trise + 2e-9
  let want = offset[k] gt 0

  let dly = -1
  meas tran dly trig v(clk) val=$&half td=$&twin rise=1 targ v(q) val=$&half td=$&twin cross=1
  if dly lt 0
    let errors = errors + 1
    let dly = 99e-9
  end
  let delay_ns = dly*1e9
  echo "delay_ns = $&delay_ns"
  if dly gt worst_delay
    let worst_delay = dly
  end

  let qdec = -1
  meas tran qdec find v(q) at=$&tdec
  if qdec lt -0.5
    let errors = errors + 1
  else
    if (qdec gt half) ne want
      let errors = errors + 1
    end
  end

  let qlow = -1
  let qhigh = -1
  let qsampled = -1
  meas tran qlow min v(q) from=$&tfall to=$&tnext
  meas tran qhigh max v(q) from=$&tfall to=$&tnext
  meas tran qsampled find v(qff) at=$&tnext
  if (qlow lt -0.5) or (qhigh lt -0.5) or (qsampled lt -0.5)
    let hold_ok = 0
  else
    if want
      if (qlow lt 0.9*vsup) or (qsampled lt half)
        let hold_ok = 0
      end
    else
      if (qhigh gt 0.1*vsup) or (qsampled gt half)
        let hold_ok = 0
      end
    end
  end

  let vbefore = -1
  let vtop = -1
  let vbottom = -1
  meas tran vbefore find v(inp) at=$&trise
  meas tran vtop max v(inp) from=$&trise to=$&tkick
  meas tran vbottom min v(inp) from=$&trise to=$&tkick
  if (vbefore lt -0.5) or (vtop lt -0.5) or (vbottom lt -0.5)
    let errors = errors + 1
  else
    let kick = 1e3*(vtop - vbefore)
    if (vbefore - vbottom)*1e3 gt kick
      let kick = 1e3*(vbefore - vbottom)
    end
    if kick gt kick_max
      let kick_max = kick
    end
  end

  let vneg = -1
  meas tran vneg find v(inn) at=$&trise
  if vneg lt -0.5
    let errors = errors + 1
  end
  let vin_mv = 1e3*(vbefore - vneg)
  echo "vin_mv = $&vin_mv"

  let k = k + 1
end

* Supply current with en high, averaged over whole clocks, and idle before en and the first edge
let tavg0 = 10e-9 + period
let tavg1 = 10e-9 + 10*period
let iavg = 0
let iidle = 0
meas tran iavg avg i(vdd) from=$&tavg0 to=$&tavg1
meas tran iidle avg i(vdd) from=5e-9 to=9.5e-9
let idd_ua = -iavg*1e6
let idle_ua = -iidle*1e6
let delay_max_ns = worst_delay*1e9

echo "delay_max_ns = $&delay_max_ns"
echo "hold_ok = $&hold_ok"
echo "errors = $&errors"
echo "kick_mv = $&kick_max"
echo "idd_ua = $&idd_ua"
echo "idle_ua = $&idle_ua"
end

* THRESHOLD SEARCHES
* Bisection on the input at the third strobe after enable, a short transient a step. The
* bracket is the input actually seen at the strobe (v(inp) - v(inn) at the clock's edge), so
* the source's own lag does not enter. Static first (offset), then on the falling ramp (lag),
* then static again with inn lowered 3 mV inside the bench, which must move the threshold by
* exactly that much.
alterparam search = 1
let const.pass = 0
while const.pass le const.last_pass
  if const.pass eq 1
    alterparam ramp_on = 1
  else
    alterparam ramp_on = 0
  end
  if const.pass eq 2
    alterparam shift = 3m
  end
  let const.low = -30e-3
  let const.high = 30e-3
  let const.seen_low = 0
  let const.seen_high = 0
  let const.vin_low = 0
  let const.vin_high = 0
  let const.step = 0
  while const.step lt 9
    let const.middle = (const.low + const.high)/2
    alterparam target = $&const.middle
    reset
    * Steps of at most 0.1 ns read every threshold as steps of 50 ps do. At 0.2 ns the 3 mV check
    * read 2.70 mV at ff_125C_1v98 in the low-power range.
    tran 50p $&const.tsearch 0 0.1n
    let vp = -1
    let vn = -1
    let qread = -1
    meas tran vp find v(inp) at=$&const.tstrobe
    meas tran vn find v(inn) at=$&const.tstrobe
    meas tran qread find v(q) at=$&const.tread
    if (vp lt 0) or (vn lt 0) or (qread lt -0.5)
      let const.search_ok = 0
    end
    if qread gt const.half
      let const.high = const.middle
      let const.vin_high = vp - vn
      let const.seen_high = 1
    else
      let const.low = const.middle
      let const.vin_low = vp - vn
      let const.seen_low = 1
    end
    let const.step = const.step + 1
  end
  if (const.seen_low eq 0) or (const.seen_high eq 0)
    let const.search_ok = 0
  end
  let const.results[const.pass] = 500*(const.vin_low + const.vin_high)
  let const.pass = const.pass + 1
end

* Offset is the input at which the decision flips, lag the extra input that the falling ramp
* needs on top of it. A positive lag counts strobes that already see inp below inn.
if const.decisions eq 1
  let check_mv = const.results[0] - const.results[2]
  echo "check_mv = $&check_mv"
  if abs(check_mv - 3) gt 0.3
    let const.search_ok = 0
  end
end
if const.search_ok
  let offset_mv = const.results[0]
  echo "offset_mv = $&offset_mv"
  if lag_search_cs eq 1
    let lag_mv = const.results[0] - const.results[1]
    echo "lag_mv = $&lag_mv"
  end
else
  echo "error: a threshold search lost its bracket, a measure failed or the 3 mV check missed"
end
.endc
.end
