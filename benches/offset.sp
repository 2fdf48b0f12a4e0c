offset: whole column, all-ones weights set by .ic, conversions of 0, 1 and 16 products with vint read out
.include $ROOT/circuits/cim_column.sp
.include $ROOT/build/sequencer.sp

* TIMING
.param tclk = {20n + (1 - fast) * 60n}
.param tedge = 0.2n
.param n0 = {fast > 0.5 ? 22 : 6}
.param e0 = {n0 * tclk}
.param e1 = {e0 + 32 * tclk}
.param e2 = {e1 + 32 * tclk}
.param tstop = {e2 + 60 * tclk}
.csparam tclk = {tclk}
.csparam e0 = {e0}
.csparam e1 = {e1}
.csparam e2 = {e2}
.csparam tstop = {tstop}
.csparam cancel_end = 20.5
.csparam vdd = {vdd}

* SUPPLY
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
csup vdd 0 200p

* ANALOG PINS
ibias iref 0 1u
ribias iref 0 100meg
cibias iref 0 1p
vref vth_source 0 0.70
rref vth_source vth 200
cref vth 0 100p

* CLOCK AND CONTROL
.param tclk_on = 0
.include $ROOT/benches/clock_pin.sp
vrst rst_source 0 pwl(0 0 10n 0 {10n + tedge} {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0
+ {e0 - tclk / 2} 0 {e0 - tclk / 2 + tedge} {vdd} {e0 + tclk / 2} {vdd} {e0 + tclk / 2 + tedge} 0
+ {e1 - tclk / 2} 0 {e1 - tclk / 2 + tedge} {vdd} {e1 + tclk / 2} {vdd} {e1 + tclk / 2 + tedge} 0
+ {e2 - tclk / 2} 0 {e2 - tclk / 2 + tedge} {vdd} {e2 + tclk / 2} {vdd} {e2 + tclk / 2 + tedge} 0)
rstart start_source start 1k
vrange range_source 0 {fast * vdd}
rrange range_source range 1k
.include $ROOT/benches/trim_pins.sp

* ACTIVATIONS
* act0 for 1 and 16 products, act1-15 for 16, each one clock before its start is sampled
vfirst first 0 pwl(0 0 {e1 - tclk} 0 {e1 - tclk + tedge} {vdd})
vrest rest 0 pwl(0 0 {e2 - tclk} 0 {e2 - tclk + tedge} {vdd})
ract0 first act0 1k
ract1 rest act1 1k
ract2 rest act2 1k
ract3 rest act3 1k
ract4 rest act4 1k
ract5 rest act5 1k
ract6 rest act6 1k
ract7 rest act7 1k
ract8 rest act8 1k
ract9 rest act9 1k
ract10 rest act10 1k
ract11 rest act11 1k
ract12 rest act12 1k
ract13 rest act13 1k
ract14 rest act14 1k
ract15 rest act15 1k

* WRITE PORT IDLE
vwl wl_source 0 0
rwl0 wl_source wl0 1k
rwl1 wl_source wl1 1k
rwl2 wl_source wl2 1k
rwl3 wl_source wl3 1k
rwl4 wl_source wl4 1k
rwl5 wl_source wl5 1k
rwl6 wl_source wl6 1k
rwl7 wl_source wl7 1k
rwl8 wl_source wl8 1k
rwl9 wl_source wl9 1k
rwl10 wl_source wl10 1k
rwl11 wl_source wl11 1k
rwl12 wl_source wl12 1k
rwl13 wl_source wl13 1k
rwl14 wl_source wl14 1k
rwl15 wl_source wl15 1k
vwdata wdata_source 0 {vdd}
rwdata wdata_source wdata 1k
vwen wen_source 0 0
rwen wen_source wen 1k

* COLUMN
xdut vdd 0 clk rst_n start range trim0 trim1 trim2 trim3
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wdata wen iref vth code0 code1 code2 code3 code4 code5 done cim_column

* OUTPUT LOADS
cload0 code0 0 22f
cload1 code1 0 22f
cload2 code2 0 22f
cload3 code3 0 22f
cload4 code4 0 22f
cload5 code5 0 22f
cloaddone done 0 22f

.include $ROOT/benches/column_ones.sp

.options klu method=gear
.tran 2n {tstop} 0 {tclk / 8}

.control
set num_threads=1
save v(clk) v(vth) v(xdut.vint) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
run
write offset.raw v(clk) v(vth) v(xdut.vint) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* Times are clock edges after the sampling edge ts of each start: integration from ts + 6T,
* cancel from ts + 8T to ts + 20.5T, de-integration from ts + 22T, strobe j at ts + (23 + j)T.
let starts = vector(3)
let starts[0] = e0
let starts[1] = e1
let starts[2] = e2
let sums = vector(3)
let sums[0] = 0
let sums[1] = 1
let sums[2] = 16
let xint = vector(3)
let btotal = vector(3)
let failures = 0
let t = tclk

* COUNT
* reference slope of the 16-product de-integration, 1 to 28 clocks in
let ts = e2
let ta = ts + 23*t
let tb = ts + 50*t
let va = -1e9
let vb = -1e9
meas tran va find v(xdut.vint) at=$&ta
meas tran vb find v(xdut.vint) at=$&tb
if vb lt -1e8
  echo "offset: count measurement failed"
  let failures = failures + 1
end
let count = (va - vb)/27
let count_mv = count*1000
echo "count_mv = $&count_mv"

let index = 0
while index lt 3
  let ts = starts[index]
  let k = sums[index]
  foreach name vpre vthp v65 v79 v9 v18 v215 v225 v235 vthe
    let $name = -1e9
  end
  let tpre = ts + 5.75*t
  let t79 = ts + 7.9*t
  let t9 = ts + 9*t
  let t18 = ts + 18*t
  let t65 = ts + 6.5*t
  let t215 = ts + 21.5*t
  let t225 = ts + 22.5*t
  let t235 = ts + 23.5*t
  meas tran vpre find v(xdut.vint) at=$&tpre
  meas tran vthp find v(vth) at=$&tpre
  meas tran v79 find v(xdut.vint) at=$&t79
  meas tran v9 find v(xdut.vint) at=$&t9
  meas tran v18 find v(xdut.vint) at=$&t18
  meas tran v65 find v(xdut.vint) at=$&t65
  meas tran v215 find v(xdut.vint) at=$&t215
  meas tran v225 find v(xdut.vint) at=$&t225
  meas tran v235 find v(xdut.vint) at=$&t235
  meas tran vthe find v(vth) at=$&t225
  foreach name vpre vthp v65 v79 v9 v18 v215 v225 v235 vthe
    if $name lt -1e8
      echo "offset: measurement $name failed at k = $&k"
      let failures = failures + 1
    end
  end

  * straight-line fits of each phase, extrapolated to its clock edges; the first two integration
  * clocks and the last one have no cancel current
  let slope1 = (v18 - v9)/(9*t)
  let slope2 = (v79 - v65)/(1.4*t)
  let slope3 = (v235 - v225)/t
  let start_line = v79 - 1.9*t*slope2
  let first_line = v79 + 0.1*t*slope2
  let cancel_on_line = v9 - t*slope1
  let cancel_line1 = v9 + (cancel_end - 9)*t*slope1
  let cancel_line2 = v215 - (21.5 - cancel_end)*t*slope2
  let end_line = v215 + 0.5*t*slope2
  let deint_line = v225 - 0.5*t*slope3

  let reset_err = (vpre - vthp)/count
  let inj_start = (start_line - vpre)/count
  let keep = (end_line - start_line)/count
  let inj_cancel_on = (cancel_on_line - first_line)/count
  let inj_cancel = (cancel_line2 - cancel_line1)/count
  let x = (end_line - vthe)/count
  let inj_deint = (deint_line - end_line)/count
  let b = (deint_line - vthe)/count
  let xint[index] = x
  let btotal[index] = b

  * code held after done, read one clock before the next start
  let tcode = ts + 31*t
  if k = 16
    let tcode = tstop - t
  end
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let level = -1e9
    meas tran level find v(code$bit) at=$&tcode
    if level lt -1e8
      let failures = failures + 1
    end
    if level gt vdd/2
      let code = code + weight
    end
    let weight = weight*2
  end

  * vint against vth at the last strobe counted and the first one not counted
  let tlast = ts + (22 + code)*t
  let tnext = ts + (23 + code)*t
  let vlast = -1e9
  let vnext = -1e9
  meas tran vlast find v(xdut.vint) at=$&tlast
  meas tran vnext find v(xdut.vint) at=$&tnext
  if vnext lt -1e8
    let failures = failures + 1
  end
  let last_mv = (vlast - vthe)*1000
  let next_mv = (vnext - vthe)*1000
  if code = 0
    let last_mv = 0
  end

  echo "reset_err_k$&k = $&reset_err"
  echo "inj_start_k$&k = $&inj_start"
  echo "keep_k$&k = $&keep"
  echo "inj_cancel_on_k$&k = $&inj_cancel_on"
  echo "inj_cancel_k$&k = $&inj_cancel"
  echo "x_k$&k = $&x"
  echo "inj_deint_k$&k = $&inj_deint"
  echo "b_k$&k = $&b"
  echo "last_mv_k$&k = $&last_mv"
  echo "next_mv_k$&k = $&next_mv"
  echo "code_k$&k = $&code"
  let index = index + 1
end

if failures = 0
  let b0 = btotal[0]
  let x0 = xint[0]
  let g = (btotal[2] - btotal[1])/30
  let gx = (xint[2] - xint[1])/30
  echo "b0 = $&b0"
  echo "x0 = $&x0"
  echo "g = $&g"
  echo "gx = $&gx"
else
  echo "offset: $&failures measurements failed"
end
.endc
.end
