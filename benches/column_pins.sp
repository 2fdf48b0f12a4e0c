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

* CLOCK, RESET AND RANGE
.include $ROOT/benches/clock_pin.sp
vrst rst_source 0 pwl(0 0 10n 0 {10n + tedge} {vdd})
rrst rst_source rst_n 1k
vrange range_source 0 {fast * vdd}
rrange range_source range 1k
.include $ROOT/benches/trim_pins.sp

* WORDLINE DRIVERS
* Each deck gives its own pulse sources wl_source0 to wl_source15.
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
