conv: whole column, all-ones weights, conversions of 1, 16, 0, 15 and 8 active products
.include $ROOT/circuits/cim_column.sp
.include $ROOT/build/sequencer.sp

.include $ROOT/benches/conv_stimulus.sp
.include $ROOT/benches/column_pins.sp
.include $ROOT/benches/column_dut.sp

.options klu method=gear
* The largest step is an eighth of a clock. The edges set the step everywhere else.
.tran 2n {tstop} 0 {tclk / 8}
.meas tran vint_max_v max v(xdut.vint) from={e0} to={tstop}
.meas tran vint_min_v min v(xdut.vint) from={e0} to={tstop}

.control
set num_threads=1
save v(clk) v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vsup) v(xdut.vint)
run
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(clk) v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vsup)
* Batch mode runs the transient a second time for the .meas lines unless the deck quits here.
quit
.endc
.end
