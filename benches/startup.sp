startup: supply ramp to a settled bias and bitline
.include $ROOT/circuits/cim_column.sp
.include $ROOT/build/sequencer.sp

* SUPPLY
* The supply rises in 1 us through 1 Ohm of wiring onto the chip's 200 pF of decoupling.
vsup vsupply 0 pwl(0 0 1u {vdd})
rsup vsupply vdd 1
csup vdd 0 200p

* ANALOG PINS
* The chip's bias and reference come up with the supply: iref sinks 1.0 uA (100 MOhm, 1 pF),
* vth is 0.70 V behind 200 Ohm with 100 pF at the pin.
ibias iref 0 pwl(0 0 1u 1u)
ribias iref 0 100meg
cibias iref 0 1p
vref vth_source 0 pwl(0 0 1u 0.70)
rref vth_source vth 200
cref vth 0 100p

* CONTROL
* Clock stopped and reset held, so the sequencer idles with the integrator on vth. All activations
* are high, so every cell with a 1 conducts once its latch has settled.
vlow low 0 0
vhigh high 0 pwl(0 0 1u {vdd})
rclk low clk 1k
rrst low rst_n 1k
rstart low start 1k
rrange range_source range 1k
vrange range_source 0 pwl(0 0 1u {fast * vdd})
rtrim0 low trim0 1k
rtrim1 high trim1 1k
rtrim2 high trim2 1k
rtrim3 low trim3 1k
rwdata low wdata 1k
rwen low wen 1k
ract0 high act0 1k
ract1 high act1 1k
ract2 high act2 1k
ract3 high act3 1k
ract4 high act4 1k
ract5 high act5 1k
ract6 high act6 1k
ract7 high act7 1k
ract8 high act8 1k
ract9 high act9 1k
ract10 high act10 1k
ract11 high act11 1k
ract12 high act12 1k
ract13 high act13 1k
ract14 high act14 1k
ract15 high act15 1k
rwl0 low wl0 1k
rwl1 low wl1 1k
rwl2 low wl2 1k
rwl3 low wl3 1k
rwl4 low wl4 1k
rwl5 low wl5 1k
rwl6 low wl6 1k
rwl7 low wl7 1k
rwl8 low wl8 1k
rwl9 low wl9 1k
rwl10 low wl10 1k
rwl11 low wl11 1k
rwl12 low wl12 1k
rwl13 low wl13 1k
rwl14 low wl14 1k
rwl15 low wl15 1k

* COLUMN
xdut vdd 0 clk rst_n start range trim0 trim1 trim2 trim3
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wdata wen iref vth code0 code1 code2 code3 code4 code5 done cim_column
cload0 code0 0 22f
cload1 code1 0 22f
cload2 code2 0 22f
cload3 code3 0 22f
cload4 code4 0 22f
cload5 code5 0 22f
cloaddone done 0 22f

.options klu method=gear
* 15 us holds more than four times the slowest settling over the corners (3.4 us).
.tran 10n 15u uic

.control
set num_threads=1
save v(vdd) v(xdut.vb) v(xdut.vbp) v(xdut.vcp) v(xdut.xcore.bl) v(xdut.xcore.rbl) v(xdut.col_cd)
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(xdut.vb) v(xdut.vbp) v(xdut.vcp) v(xdut.xcore.bl) v(xdut.xcore.rbl) v(xdut.col_cd)
.endc
.end
