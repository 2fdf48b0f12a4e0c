* CLOCK PIN
* The chip's clock buffer, a kit clkbuf_4 on a supply of its own, drives the clock pin through 50 Ohm of
* wiring, so the edges that the sequencer and comparator see are the buffer's. The buffer's input ramps
* over a twentieth of a clock and starts rising at tclk_on, which each deck sets. No clock edge is then an
* ideal source corner: ngspice has been seen to set no breakpoint at the end of a pulse source's rising
* edge and to cross the whole 0.2 ns edge in one time step, which left flip-flops of the sequencer
* unclocked (doc/design_notes.md, Clock edges crossed in one step).
vclkdrv vdd_clock 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {tclk_on} {tclk / 20} {tclk / 20} {tclk / 2 - tclk / 20} {tclk})
xclkbuf clk_source 0 0 vdd_clock vdd_clock clk_buffer sky130_fd_sc_hd__clkbuf_4
rclk clk_buffer clk 50
