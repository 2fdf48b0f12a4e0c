conv: whole column, all-ones weights, conversions of 1, 16, 0, 15 and 8 active products
.include $ROOT/circuits/cim_column.sp
.include $ROOT/build/sequencer.sp

* TIMING
.param tclk = {20n + (1 - fast) * 60n}
.param tedge = 0.2n
.param n0 = {fast > 0.5 ? 22 : 6}
.param slot = 60
.param e0 = {n0 * tclk}
.param e1 = {(n0 + slot) * tclk}
.param e2 = {(n0 + 2 * slot) * tclk}
.param e3 = {(n0 + 3 * slot) * tclk}
.param e4 = {(n0 + 4 * slot) * tclk}
.param tstop = {e4 + 44 * tclk}

* SUPPLY
* Bench supply with 1 Ohm of wiring and the chip's 200 pF of decoupling at the pin.
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
csup vdd 0 200p

* ANALOG PINS
* iref: the chip's bias sink draws 1.0 uA out of the pin, 100 MOhm and 1 pF of its own.
ibias iref 0 1u
ribias iref 0 100meg
cibias iref 0 1p
* vth: the chip's 0.70 V reference, 200 Ohm output impedance, 100 pF decoupling at the pin.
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
+ {e2 - tclk / 2} 0 {e2 - tclk / 2 + tedge} {vdd} {e2 + tclk / 2} {vdd} {e2 + tclk / 2 + tedge} 0
+ {e3 - tclk / 2} 0 {e3 - tclk / 2 + tedge} {vdd} {e3 + tclk / 2} {vdd} {e3 + tclk / 2 + tedge} 0
+ {e4 - tclk / 2} 0 {e4 - tclk / 2 + tedge} {vdd} {e4 + tclk / 2} {vdd} {e4 + tclk / 2 + tedge} 0)
rstart start_source start 1k
vrange range_source 0 {fast * vdd}
rrange range_source range 1k
.include $ROOT/benches/trim_pins.sp

* ACTIVATIONS
* Four groups cover the five sums: act0 (1, 16, 15, 8), act1-7 (16, 15, 8), act8-14 (16, 15), act15 (16).
* Each changes one clock before the start pulse is sampled.
vgroup0 group0 0 pwl(0 0 {e0 - tclk} 0 {e0 - tclk + tedge} {vdd}
+ {e2 - tclk} {vdd} {e2 - tclk + tedge} 0 {e3 - tclk} 0 {e3 - tclk + tedge} {vdd})
vgroup1 group1 0 pwl(0 0 {e1 - tclk} 0 {e1 - tclk + tedge} {vdd}
+ {e2 - tclk} {vdd} {e2 - tclk + tedge} 0 {e3 - tclk} 0 {e3 - tclk + tedge} {vdd})
vgroup2 group2 0 pwl(0 0 {e1 - tclk} 0 {e1 - tclk + tedge} {vdd}
+ {e2 - tclk} {vdd} {e2 - tclk + tedge} 0 {e3 - tclk} 0 {e3 - tclk + tedge} {vdd}
+ {e4 - tclk} {vdd} {e4 - tclk + tedge} 0)
vgroup3 group3 0 pwl(0 0 {e1 - tclk} 0 {e1 - tclk + tedge} {vdd} {e2 - tclk} {vdd} {e2 - tclk + tedge} 0)
ract0 group0 act0 1k
ract1 group1 act1 1k
ract2 group1 act2 1k
ract3 group1 act3 1k
ract4 group1 act4 1k
ract5 group1 act5 1k
ract6 group1 act6 1k
ract7 group1 act7 1k
ract8 group2 act8 1k
ract9 group2 act9 1k
ract10 group2 act10 1k
ract11 group2 act11 1k
ract12 group2 act12 1k
ract13 group2 act13 1k
ract14 group2 act14 1k
ract15 group3 act15 1k

* WRITE PORT
* All-ones weights, one 10 ns wordline pulse a row from 30 ns on.
vwdata wdata_source 0 {vdd}
rwdata wdata_source wdata 1k
vwen wen_source 0 pwl(0 0 20n 0 {20n + tedge} {vdd} 355n {vdd} {355n + tedge} 0)
rwen wen_source wen 1k
vwl0 wl_source0 0 pulse(0 {vdd} 30n {tedge} {tedge} 10n 1)
vwl1 wl_source1 0 pulse(0 {vdd} 50n {tedge} {tedge} 10n 1)
vwl2 wl_source2 0 pulse(0 {vdd} 70n {tedge} {tedge} 10n 1)
vwl3 wl_source3 0 pulse(0 {vdd} 90n {tedge} {tedge} 10n 1)
vwl4 wl_source4 0 pulse(0 {vdd} 110n {tedge} {tedge} 10n 1)
vwl5 wl_source5 0 pulse(0 {vdd} 130n {tedge} {tedge} 10n 1)
vwl6 wl_source6 0 pulse(0 {vdd} 150n {tedge} {tedge} 10n 1)
vwl7 wl_source7 0 pulse(0 {vdd} 170n {tedge} {tedge} 10n 1)
vwl8 wl_source8 0 pulse(0 {vdd} 190n {tedge} {tedge} 10n 1)
vwl9 wl_source9 0 pulse(0 {vdd} 210n {tedge} {tedge} 10n 1)
vwl10 wl_source10 0 pulse(0 {vdd} 230n {tedge} {tedge} 10n 1)
vwl11 wl_source11 0 pulse(0 {vdd} 250n {tedge} {tedge} 10n 1)
vwl12 wl_source12 0 pulse(0 {vdd} 270n {tedge} {tedge} 10n 1)
vwl13 wl_source13 0 pulse(0 {vdd} 290n {tedge} {tedge} 10n 1)
vwl14 wl_source14 0 pulse(0 {vdd} 310n {tedge} {tedge} 10n 1)
vwl15 wl_source15 0 pulse(0 {vdd} 330n {tedge} {tedge} 10n 1)
rwl0 wl_source0 wl0 1k
rwl1 wl_source1 wl1 1k
rwl2 wl_source2 wl2 1k
rwl3 wl_source3 wl3 1k
rwl4 wl_source4 wl4 1k
rwl5 wl_source5 wl5 1k
rwl6 wl_source6 wl6 1k
rwl7 wl_source7 wl7 1k
rwl8 wl_source8 wl8 1k
rwl9 wl_source9 wl9 1k
rwl10 wl_source10 wl10 1k
rwl11 wl_source11 wl11 1k
rwl12 wl_source12 wl12 1k
rwl13 wl_source13 wl13 1k
rwl14 wl_source14 wl14 1k
rwl15 wl_source15 wl15 1k

* COLUMN
xdut vdd 0 clk rst_n start range trim0 trim1 trim2 trim3
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wdata wen iref vth code0 code1 code2 code3 code4 code5 done cim_column

* OUTPUT LOADS
* Each output drives one standard-cell input and 20 fF of routing in the chip.
cload0 code0 0 22f
cload1 code1 0 22f
cload2 code2 0 22f
cload3 code3 0 22f
cload4 code4 0 22f
cload5 code5 0 22f
cloaddone done 0 22f

* LATCH STATES
* Every weight starts at 0, so the write is what sets the pattern.
.ic v(xdut.xcore.xcell0.q)=0 v(xdut.xcore.xcell0.qb)={vdd} v(xdut.xcore.xcell1.q)=0 v(xdut.xcore.xcell1.qb)={vdd} v(xdut.xcore.xcell2.q)=0 v(xdut.xcore.xcell2.qb)={vdd} v(xdut.xcore.xcell3.q)=0 v(xdut.xcore.xcell3.qb)={vdd}
.ic v(xdut.xcore.xcell4.q)=0 v(xdut.xcore.xcell4.qb)={vdd} v(xdut.xcore.xcell5.q)=0 v(xdut.xcore.xcell5.qb)={vdd} v(xdut.xcore.xcell6.q)=0 v(xdut.xcore.xcell6.qb)={vdd} v(xdut.xcore.xcell7.q)=0 v(xdut.xcore.xcell7.qb)={vdd}
.ic v(xdut.xcore.xcell8.q)=0 v(xdut.xcore.xcell8.qb)={vdd} v(xdut.xcore.xcell9.q)=0 v(xdut.xcore.xcell9.qb)={vdd} v(xdut.xcore.xcell10.q)=0 v(xdut.xcore.xcell10.qb)={vdd} v(xdut.xcore.xcell11.q)=0 v(xdut.xcore.xcell11.qb)={vdd}
.ic v(xdut.xcore.xcell12.q)=0 v(xdut.xcore.xcell12.qb)={vdd} v(xdut.xcore.xcell13.q)=0 v(xdut.xcore.xcell13.qb)={vdd} v(xdut.xcore.xcell14.q)=0 v(xdut.xcore.xcell14.qb)={vdd} v(xdut.xcore.xcell15.q)=0 v(xdut.xcore.xcell15.qb)={vdd}

.options klu method=gear
.tran 2n {tstop}
.meas tran vint_max_v max v(xdut.vint) from={e0} to={tstop}
.meas tran vint_min_v min v(xdut.vint) from={e0} to={tstop}

.control
set num_threads=1
save v(clk) v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vsup) v(xdut.vint)
run
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(clk) v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vsup)
.endc
.end
