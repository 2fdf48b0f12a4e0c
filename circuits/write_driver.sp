.subckt write_driver wdata wen wbl wblb vdd vss

* DATA COMPLEMENT
xnd wdatab wdata vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd wdatab wdata vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BITLINE DRIVERS
* wbl = nand(wen, not wdata), wblb = nand(wen, wdata), so both rest high while wen is low.
* Pull-down stacks of 6 um win against the cell's pull-up through its access device and
* move 0.7 pF of bitline within 1 ns at 1.62 V and -40 C.
xnt1 wbl wen tmid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xnt2 tmid wdatab vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xpt1 wbl wen vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpt2 wbl wdatab vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

xnc1 wblb wen cmid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xnc2 cmid wdata vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xpc1 wblb wen vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc2 wblb wdata vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRING ESTIMATES
cw_wdatab wdatab vss 2f
cw_tmid tmid vss 1f
cw_cmid cmid vss 1f
.ends write_driver
