model conv: whole column, all-ones weights set by .ic, conversions of 0, 8 and 16 products
.include $ROOT/circuits/cim_column.sp
.include $ROOT/build/sequencer.sp

* TIMING
.param tclk = {20n + (1 - fast) * 60n}
.param tedge = 0.2n
* The deck starts from its operating point with the latches set, so six clocks after reset
* are enough before the first start. Each slot is the code plus 28 clocks, as in the conv deck.
.param n0 = 6
.param e0 = {n0 * tclk}
.param e1 = {e0 + 28 * tclk}
.param e2 = {e1 + 44 * tclk}
.param tstop = {e2 + 60 * tclk}
.csparam tclk = {tclk}
.csparam e0 = {e0}
.csparam e1 = {e1}
.csparam e2 = {e2}
.csparam tstop = {tstop}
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
vclk clk_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk / 2 - tedge} {tclk})
rclk clk_source clk 200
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
* act0-7 for 8 and 16 products, act8-15 for 16, each one clock before its start is sampled
vlower lower 0 pwl(0 0 {e1 - tclk} 0 {e1 - tclk + tedge} {vdd})
vupper upper 0 pwl(0 0 {e2 - tclk} 0 {e2 - tclk + tedge} {vdd})
ract0 lower act0 1k
ract1 lower act1 1k
ract2 lower act2 1k
ract3 lower act3 1k
ract4 lower act4 1k
ract5 lower act5 1k
ract6 lower act6 1k
ract7 lower act7 1k
ract8 upper act8 1k
ract9 upper act9 1k
ract10 upper act10 1k
ract11 upper act11 1k
ract12 upper act12 1k
ract13 upper act13 1k
ract14 upper act14 1k
ract15 upper act15 1k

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
* The largest step is an eighth of a clock. The edges set the step everywhere else.
.tran 2n {tstop} 0 {tclk / 8}

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
run

* Each code is held after done and read one clock before the next start.
let failures = 0
foreach slot 0 1 2
  if $slot = 0
    let k = 0
    let tcode = e1 - tclk
  end
  if $slot = 1
    let k = 8
    let tcode = e2 - tclk
  end
  if $slot = 2
    let k = 16
    let tcode = tstop - tclk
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
  echo "code_k$&k = $&code"
end
if failures > 0
  echo "error: $&failures code bits could not be read"
end
quit
.endc
.end
