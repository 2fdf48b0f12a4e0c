act_hold: whole column, all-ones weights set by .ic, activations changed while the latches hold against the same conversions with them steady
.include $ROOT/circuits/cim_column.sp
.include $ROOT/build/sequencer.sp

* TIMING
* Starts are sampled at e0 to e3. The 16-product conversions are read 12 clocks into
* de-integration, eight clocks after the change and well after vb has recovered, and are then cut
* short by a reset pulse. The zero-product conversions run to done.
.param tclk = {20n + (1 - fast) * 60n}
.param tedge = 0.2n
* In the low-power range a first conversion 6 clocks after the operating point read 0.0145 count high,
* so the held reference starts after 16.
.param n0 = {fast > 0.5 ? 22 : 16}
.param e0 = {n0 * tclk}
.param e1 = {e0 + 36 * tclk}
.param e2 = {e1 + 36 * tclk}
.param e3 = {e2 + 26 * tclk}
.param tstop = {e3 + 26 * tclk}
.csparam tclk = {tclk}
.csparam e0 = {e0}
.csparam e1 = {e1}
.csparam e2 = {e2}
.csparam e3 = {e3}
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
vrst rst_source 0 pwl(0 0 10n 0 {10n + tedge} {vdd}
+ {e0 + 34.25 * tclk} {vdd} {e0 + 34.25 * tclk + tedge} 0 {e0 + 35.25 * tclk} 0 {e0 + 35.25 * tclk + tedge} {vdd}
+ {e1 + 34.25 * tclk} {vdd} {e1 + 34.25 * tclk + tedge} 0 {e1 + 35.25 * tclk} 0 {e1 + 35.25 * tclk + tedge} {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0
+ {e0 - tclk / 2} 0 {e0 - tclk / 2 + tedge} {vdd} {e0 + tclk / 2} {vdd} {e0 + tclk / 2 + tedge} 0
+ {e1 - tclk / 2} 0 {e1 - tclk / 2 + tedge} {vdd} {e1 + tclk / 2} {vdd} {e1 + tclk / 2 + tedge} 0
+ {e2 - tclk / 2} 0 {e2 - tclk / 2 + tedge} {vdd} {e2 + tclk / 2} {vdd} {e2 + tclk / 2 + tedge} 0
+ {e3 - tclk / 2} 0 {e3 - tclk / 2 + tedge} {vdd} {e3 + tclk / 2} {vdd} {e3 + tclk / 2 + tedge} 0)
rstart start_source start 1k
vrange range_source 0 {fast * vdd}
rrange range_source range 1k
.include $ROOT/benches/trim_pins.sp

* ACTIVATIONS
* All sixteen together: 16 held (e0), 16 to 0 four clocks into de-integration (e1), 0 held (e2),
* and 0 to 16 four clocks into integration (e3), the last because it reads a code of 0 only
* while the latches hold.
vact act_source 0 pwl(0 {vdd} {e1 + 26 * tclk} {vdd} {e1 + 26 * tclk + tedge} 0
+ {e3 + 10 * tclk} 0 {e3 + 10 * tclk + tedge} {vdd})
ract0 act_source act0 1k
ract1 act_source act1 1k
ract2 act_source act2 1k
ract3 act_source act3 1k
ract4 act_source act4 1k
ract5 act_source act5 1k
ract6 act_source act6 1k
ract7 act_source act7 1k
ract8 act_source act8 1k
ract9 act_source act9 1k
ract10 act_source act10 1k
ract11 act_source act11 1k
ract12 act_source act12 1k
ract13 act_source act13 1k
ract14 act_source act14 1k
ract15 act_source act15 1k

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
* The largest step is an eighth of a clock, as in the conv deck.
.tran 2n {tstop} 0 {tclk / 8}

.control
set num_threads=1
save v(done) v(xdut.vint) v(xdut.vb) v(xdut.act_held0) v(act0)
run
let t = tclk
let half = vdd/2
let failures = 0

* COUNT
* de-integration slope of the held 16-product conversion, 1 to 11 clocks in
let ta = e0 + 23*t
let tb = e0 + 33*t
let va = -1e9
let vb = -1e9
meas tran va find v(xdut.vint) at=$&ta
meas tran vb find v(xdut.vint) at=$&tb
if vb lt -1e8
  echo "act_hold: count measurement failed"
  let failures = failures + 1
end
let count = (va - vb)/10
let count_mv = count*1000

* 16 TO 0 IN DE-INTEGRATION
* vint 12 clocks into de-integration, and the lowest vb over the four clocks after the change
let tread = 34*t
let theld = e0 + tread
let tdrop = e1 + tread
let vint_held16 = -1e9
let vint_drop = -1e9
meas tran vint_held16 find v(xdut.vint) at=$&theld
meas tran vint_drop find v(xdut.vint) at=$&tdrop
let w0 = e0 + 26*t
let w1 = e0 + 30*t
let w2 = e1 + 26*t
let w3 = e1 + 30*t
let vb_held = -1e9
let vb_drop = -1e9
meas tran vb_held min v(xdut.vb) from=$&w0 to=$&w1
meas tran vb_drop min v(xdut.vb) from=$&w2 to=$&w3
foreach name vint_held16 vint_drop vb_held vb_drop
  if $name lt -1e8
    echo "act_hold: measurement $name failed"
    let failures = failures + 1
  end
end

* 0 TO 16 IN INTEGRATION
* vint a quarter clock before the held conversion's done, and at the same point of the conversion with
* the change. The latches open at done and pass the new activations to the cells, so the reading is
* taken before it.
let done_held0 = -1
meas tran done_held0 when v(done)=$&half rise=1 td=$&e2
if done_held0 lt e2
  echo "act_hold: no done after the held zero-product start"
  let failures = failures + 1
end
let tz0 = done_held0 - t/4
let tz1 = tz0 + e3 - e2
let vint_held0 = -1e9
let vint_rise = -1e9
meas tran vint_held0 find v(xdut.vint) at=$&tz0
meas tran vint_rise find v(xdut.vint) at=$&tz1
if (vint_held0 lt -1e8) or (vint_rise lt -1e8)
  echo "act_hold: measurement of the zero-product conversions failed"
  let failures = failures + 1
end

if failures gt 0
  echo "act_hold: $&failures measurements failed"
  quit 1
end
if count lt 1e-3
  echo "act_hold: no de-integration slope"
  quit 1
end

let dvint_drop_count = (vint_drop - vint_held16)/count
let dvint_rise_count = (vint_rise - vint_held0)/count
let dvint_count = abs(dvint_drop_count)
if abs(dvint_rise_count) gt dvint_count
  let dvint_count = abs(dvint_rise_count)
end
let dvb_mv = (vb_held - vb_drop)*1000
echo "count_mv = $&count_mv"
echo "dvint_drop_count = $&dvint_drop_count"
echo "dvint_rise_count = $&dvint_rise_count"
echo "dvb_mv = $&dvb_mv"
echo "dvint_count = $&dvint_count"
quit
.endc
.end
