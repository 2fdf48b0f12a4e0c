* TIMING
.param tclk = {20n + (1 - fast) * 60n}
.param tedge = 0.2n
* A conversion of code c raises done c + 24 clocks after its start is sampled, and the next
* start is taken from two clocks after done, so each slot is c + 28 clocks.
.param n0 = {fast > 0.5 ? 22 : 6}
.param e0 = {n0 * tclk}
.param e1 = {e0 + 30 * tclk}
.param e2 = {e1 + 60 * tclk}
.param e3 = {e2 + 28 * tclk}
.param e4 = {e3 + 58 * tclk}
.param tstop = {e4 + 44 * tclk}
* The clock is held low through the first write, which ends at 355 ns, and its first rising
* edge is the first one after that (four clocks before the first start in the fast range, one
* in the low-power range). The sequencer holds its reset state until then. A sequencer that
* releases its reset through a synchroniser needs more edges before the first start, and the
* readout then fails the run, so move tclk_on earlier with it.
.param tclk_on = {fast > 0.5 ? 18 * tclk : 5 * tclk}

* START
vstart start_source 0 pwl(0 0
+ {e0 - tclk / 2} 0 {e0 - tclk / 2 + tedge} {vdd} {e0 + tclk / 2} {vdd} {e0 + tclk / 2 + tedge} 0
+ {e1 - tclk / 2} 0 {e1 - tclk / 2 + tedge} {vdd} {e1 + tclk / 2} {vdd} {e1 + tclk / 2 + tedge} 0
+ {e2 - tclk / 2} 0 {e2 - tclk / 2 + tedge} {vdd} {e2 + tclk / 2} {vdd} {e2 + tclk / 2 + tedge} 0
+ {e3 - tclk / 2} 0 {e3 - tclk / 2 + tedge} {vdd} {e3 + tclk / 2} {vdd} {e3 + tclk / 2 + tedge} 0
+ {e4 - tclk / 2} 0 {e4 - tclk / 2 + tedge} {vdd} {e4 + tclk / 2} {vdd} {e4 + tclk / 2 + tedge} 0)
rstart start_source start 1k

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
