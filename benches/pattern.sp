pattern: weight pattern and its complement written through the bit cells, read with three activation vectors
.include $ROOT/circuits/cim_column.sp
.include $ROOT/build/sequencer.sp

* TIMING
* Pattern 1101 0110 0100 1000 (w0 first), then its complement. Activations: all, act0-7, act8-15.
* Expected codes 14, 10, 4, then 18, 6, 12.
.param tclk = {20n + (1 - fast) * 60n}
.param tedge = 0.2n
* Each slot is the code plus 28 clocks, as in the conv deck. The second write starts once the
* third conversion's done has passed.
.param nwrite = {fast > 0.5 ? 22 : 6}
.param w1 = 30n
.param e0 = {nwrite * tclk}
.param e1 = {e0 + 42 * tclk}
.param e2 = {e1 + 38 * tclk}
.param w2 = {e2 + 30 * tclk}
.param e3 = {e2 + (30 + nwrite) * tclk}
.param e4 = {e3 + 46 * tclk}
.param e5 = {e4 + 34 * tclk}
.param tstop = {e5 + 44 * tclk}
* The clock is held low through the first write, which ends at 355 ns, and its first rising
* edge is the first one after that (four clocks before the first start in the fast range, one
* in the low-power range). The sequencer holds its reset state until then. A sequencer that
* releases its reset through a synchroniser needs more edges before the first start, and the
* readout then fails the run, so move tclk_on earlier with it.
.param tclk_on = {fast > 0.5 ? 18 * tclk : 5 * tclk}

.include $ROOT/benches/column_pins.sp
.include $ROOT/benches/column_dut.sp

* START
vstart start_source 0 pwl(0 0
+ {e0 - tclk / 2} 0 {e0 - tclk / 2 + tedge} {vdd} {e0 + tclk / 2} {vdd} {e0 + tclk / 2 + tedge} 0
+ {e1 - tclk / 2} 0 {e1 - tclk / 2 + tedge} {vdd} {e1 + tclk / 2} {vdd} {e1 + tclk / 2 + tedge} 0
+ {e2 - tclk / 2} 0 {e2 - tclk / 2 + tedge} {vdd} {e2 + tclk / 2} {vdd} {e2 + tclk / 2 + tedge} 0
+ {e3 - tclk / 2} 0 {e3 - tclk / 2 + tedge} {vdd} {e3 + tclk / 2} {vdd} {e3 + tclk / 2 + tedge} 0
+ {e4 - tclk / 2} 0 {e4 - tclk / 2 + tedge} {vdd} {e4 + tclk / 2} {vdd} {e4 + tclk / 2 + tedge} 0
+ {e5 - tclk / 2} 0 {e5 - tclk / 2 + tedge} {vdd} {e5 + tclk / 2} {vdd} {e5 + tclk / 2 + tedge} 0)
rstart start_source start 1k

* ACTIVATIONS
* Lower half act0-7 in conversions 1, 2, 4, 5; upper half act8-15 in conversions 1, 3, 4, 6.
vlower lower 0 pwl(0 0 {e0 - tclk} 0 {e0 - tclk + tedge} {vdd} {e2 - tclk} {vdd} {e2 - tclk + tedge} 0
+ {e3 - tclk} 0 {e3 - tclk + tedge} {vdd} {e5 - tclk} {vdd} {e5 - tclk + tedge} 0)
vupper upper 0 pwl(0 0 {e0 - tclk} 0 {e0 - tclk + tedge} {vdd} {e1 - tclk} {vdd} {e1 - tclk + tedge} 0
+ {e2 - tclk} 0 {e2 - tclk + tedge} {vdd} {e4 - tclk} {vdd} {e4 - tclk + tedge} 0
+ {e5 - tclk} 0 {e5 - tclk + tedge} {vdd})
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

* WRITE PORT
* Row i is written by a 10 ns wordline pulse at w + 20 ns * i, with wdata set 5 ns ahead.
vwdata wdata_source 0 pwl(0 0
+ {w1 - 5n} {vdd * 0} {w1 - 5n + tedge} {vdd * 1}
+ {w1 + 35n} {vdd * 1} {w1 + 35n + tedge} {vdd * 0}
+ {w1 + 55n} {vdd * 0} {w1 + 55n + tedge} {vdd * 1}
+ {w1 + 75n} {vdd * 1} {w1 + 75n + tedge} {vdd * 0}
+ {w1 + 95n} {vdd * 0} {w1 + 95n + tedge} {vdd * 1}
+ {w1 + 135n} {vdd * 1} {w1 + 135n + tedge} {vdd * 0}
+ {w1 + 175n} {vdd * 0} {w1 + 175n + tedge} {vdd * 1}
+ {w1 + 195n} {vdd * 1} {w1 + 195n + tedge} {vdd * 0}
+ {w1 + 235n} {vdd * 0} {w1 + 235n + tedge} {vdd * 1}
+ {w1 + 255n} {vdd * 1} {w1 + 255n + tedge} {vdd * 0}
+ {w2 + 35n} {vdd * 0} {w2 + 35n + tedge} {vdd * 1}
+ {w2 + 55n} {vdd * 1} {w2 + 55n + tedge} {vdd * 0}
+ {w2 + 75n} {vdd * 0} {w2 + 75n + tedge} {vdd * 1}
+ {w2 + 95n} {vdd * 1} {w2 + 95n + tedge} {vdd * 0}
+ {w2 + 135n} {vdd * 0} {w2 + 135n + tedge} {vdd * 1}
+ {w2 + 175n} {vdd * 1} {w2 + 175n + tedge} {vdd * 0}
+ {w2 + 195n} {vdd * 0} {w2 + 195n + tedge} {vdd * 1}
+ {w2 + 235n} {vdd * 1} {w2 + 235n + tedge} {vdd * 0}
+ {w2 + 255n} {vdd * 0} {w2 + 255n + tedge} {vdd * 1}
+ {w2 + 400n} {vdd * 1})
rwdata wdata_source wdata 1k
vwen wen_source 0 pwl(0 0 {w1 - 10n} 0 {w1 - 10n + tedge} {vdd} {w1 + 325n} {vdd} {w1 + 325n + tedge} 0
+ {w2 - 10n} 0 {w2 - 10n + tedge} {vdd} {w2 + 325n} {vdd} {w2 + 325n + tedge} 0)
rwen wen_source wen 1k
vwl0 wl_source0 0 pwl(0 0 {w1 + 0n} 0 {w1 + 0n + tedge} {vdd} {w1 + 10n} {vdd} {w1 + 10n + tedge} 0
+ {w2 + 0n} 0 {w2 + 0n + tedge} {vdd} {w2 + 10n} {vdd} {w2 + 10n + tedge} 0)
vwl1 wl_source1 0 pwl(0 0 {w1 + 20n} 0 {w1 + 20n + tedge} {vdd} {w1 + 30n} {vdd} {w1 + 30n + tedge} 0
+ {w2 + 20n} 0 {w2 + 20n + tedge} {vdd} {w2 + 30n} {vdd} {w2 + 30n + tedge} 0)
vwl2 wl_source2 0 pwl(0 0 {w1 + 40n} 0 {w1 + 40n + tedge} {vdd} {w1 + 50n} {vdd} {w1 + 50n + tedge} 0
+ {w2 + 40n} 0 {w2 + 40n + tedge} {vdd} {w2 + 50n} {vdd} {w2 + 50n + tedge} 0)
vwl3 wl_source3 0 pwl(0 0 {w1 + 60n} 0 {w1 + 60n + tedge} {vdd} {w1 + 70n} {vdd} {w1 + 70n + tedge} 0
+ {w2 + 60n} 0 {w2 + 60n + tedge} {vdd} {w2 + 70n} {vdd} {w2 + 70n + tedge} 0)
vwl4 wl_source4 0 pwl(0 0 {w1 + 80n} 0 {w1 + 80n + tedge} {vdd} {w1 + 90n} {vdd} {w1 + 90n + tedge} 0
+ {w2 + 80n} 0 {w2 + 80n + tedge} {vdd} {w2 + 90n} {vdd} {w2 + 90n + tedge} 0)
vwl5 wl_source5 0 pwl(0 0 {w1 + 100n} 0 {w1 + 100n + tedge} {vdd} {w1 + 110n} {vdd} {w1 + 110n + tedge} 0
+ {w2 + 100n} 0 {w2 + 100n + tedge} {vdd} {w2 + 110n} {vdd} {w2 + 110n + tedge} 0)
vwl6 wl_source6 0 pwl(0 0 {w1 + 120n} 0 {w1 + 120n + tedge} {vdd} {w1 + 130n} {vdd} {w1 + 130n + tedge} 0
+ {w2 + 120n} 0 {w2 + 120n + tedge} {vdd} {w2 + 130n} {vdd} {w2 + 130n + tedge} 0)
vwl7 wl_source7 0 pwl(0 0 {w1 + 140n} 0 {w1 + 140n + tedge} {vdd} {w1 + 150n} {vdd} {w1 + 150n + tedge} 0
+ {w2 + 140n} 0 {w2 + 140n + tedge} {vdd} {w2 + 150n} {vdd} {w2 + 150n + tedge} 0)
vwl8 wl_source8 0 pwl(0 0 {w1 + 160n} 0 {w1 + 160n + tedge} {vdd} {w1 + 170n} {vdd} {w1 + 170n + tedge} 0
+ {w2 + 160n} 0 {w2 + 160n + tedge} {vdd} {w2 + 170n} {vdd} {w2 + 170n + tedge} 0)
vwl9 wl_source9 0 pwl(0 0 {w1 + 180n} 0 {w1 + 180n + tedge} {vdd} {w1 + 190n} {vdd} {w1 + 190n + tedge} 0
+ {w2 + 180n} 0 {w2 + 180n + tedge} {vdd} {w2 + 190n} {vdd} {w2 + 190n + tedge} 0)
vwl10 wl_source10 0 pwl(0 0 {w1 + 200n} 0 {w1 + 200n + tedge} {vdd} {w1 + 210n} {vdd} {w1 + 210n + tedge} 0
+ {w2 + 200n} 0 {w2 + 200n + tedge} {vdd} {w2 + 210n} {vdd} {w2 + 210n + tedge} 0)
vwl11 wl_source11 0 pwl(0 0 {w1 + 220n} 0 {w1 + 220n + tedge} {vdd} {w1 + 230n} {vdd} {w1 + 230n + tedge} 0
+ {w2 + 220n} 0 {w2 + 220n + tedge} {vdd} {w2 + 230n} {vdd} {w2 + 230n + tedge} 0)
vwl12 wl_source12 0 pwl(0 0 {w1 + 240n} 0 {w1 + 240n + tedge} {vdd} {w1 + 250n} {vdd} {w1 + 250n + tedge} 0
+ {w2 + 240n} 0 {w2 + 240n + tedge} {vdd} {w2 + 250n} {vdd} {w2 + 250n + tedge} 0)
vwl13 wl_source13 0 pwl(0 0 {w1 + 260n} 0 {w1 + 260n + tedge} {vdd} {w1 + 270n} {vdd} {w1 + 270n + tedge} 0
+ {w2 + 260n} 0 {w2 + 260n + tedge} {vdd} {w2 + 270n} {vdd} {w2 + 270n + tedge} 0)
vwl14 wl_source14 0 pwl(0 0 {w1 + 280n} 0 {w1 + 280n + tedge} {vdd} {w1 + 290n} {vdd} {w1 + 290n + tedge} 0
+ {w2 + 280n} 0 {w2 + 280n + tedge} {vdd} {w2 + 290n} {vdd} {w2 + 290n + tedge} 0)
vwl15 wl_source15 0 pwl(0 0 {w1 + 300n} 0 {w1 + 300n + tedge} {vdd} {w1 + 310n} {vdd} {w1 + 310n + tedge} 0
+ {w2 + 300n} 0 {w2 + 300n + tedge} {vdd} {w2 + 310n} {vdd} {w2 + 310n + tedge} 0)

.options klu method=gear
* The largest step is an eighth of a clock. The edges set the step everywhere else.
.tran 2n {tstop} 0 {tclk / 8}

.control
set num_threads=1
save v(clk) v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
