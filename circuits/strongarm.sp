.subckt strongarm inp inn clk en range vbp q vdd vss

* RANGE DECODE
xm40 rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static
xm41 rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static

* BIAS
* The preamplifier stays on while en is low. Switching its tail moves the pair's sources by
* 0.45 V, and the gate charge that follows pulls vint down by about 8 mV (0.4 count) at
* every turn-on, so only the latch is gated by en.
xm30 nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ vbp unit, 0.5 uA
xm31 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ tail unit as diode
* In the low-power range four more diode units share the 0.5 uA, so the tail draws a fifth
* of its fast-range current (1.2 uA). The loads grow five times, so the drop is 0.27 V in
* both ranges. A sixth (1 uA) left the low-power lag 4.98 mV at fs_125C_1v62 with the
* larger input pair, against 5 mV of our own row.
xm31a nb_low nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm31b nb_low nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm31c nb_low nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm31d nb_low nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm39 nb rangeb nb_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.4 uA at most, millivolts of drop
* Tail of twelve diode units (6 uA). One 12 um device carries about 40 % more, through
* the narrow-width threshold shift of the 1 um diode.
xm32a ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32b ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32c ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32d ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32e ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32f ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32g ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32h ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32i ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32j ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32k ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32l ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PREAMPLIFIER
* The clocked pair draws its channel charge from its gates at every strobe. inp sits on 8 pF
* and inn behind the pin's source impedance, so a direct pair turns that charge into an
* offset of several millivolts. The static pair keeps its gate charge constant.
* The pair is nfet_01v8_lvt because a pfet_01v8 pair passes only nanoamperes at
* VSG = vdd - 0.70 V (0.92 V at 1.62 V, sf, -40 C).
* The cascodes, gates on vdd, keep the unequal input impedances off op and on, where the
* strobe's common-mode kick would otherwise turn into a differential error.
* Poly loads on a fixed current keep the drop, and the time constant of op and on, the same at
* every corner. That time constant sets the lag on the falling ramp.
* The pair's gate charge follows the ramp and adds to the lag in proportion to its area over its
* gm. The pair is therefore wide and short, near weak inversion, for the most gm at the area that
* the offset needs.
xm33 cn inp ptail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1.25 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 80 um2, 0.86 mV sigma for the pair
xm34 cp inn ptail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1.25 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 80 um2, 0.86 mV sigma for the pair
xm37 on vdd cn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ cascode
xm38 op vdd cp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ cascode
* Each load is five equal poly units. The four at vdd are shorted in the fast range.
xr35 on_mid on vss sky130_fd_pr__res_high_po w=0.35 l=90                                   $ 90 kOhm unit, 0.27 V drop at 3 uA
xr36 op_mid op vss sky130_fd_pr__res_high_po w=0.35 l=90                                   $ 90 kOhm unit, 0.27 V drop at 3 uA
xr35b vdd on_1 vss sky130_fd_pr__res_high_po w=0.35 l=90
xr35c on_1 on_2 vss sky130_fd_pr__res_high_po w=0.35 l=90
xr35d on_2 on_3 vss sky130_fd_pr__res_high_po w=0.35 l=90
xr35e on_3 on_mid vss sky130_fd_pr__res_high_po w=0.35 l=90
xr36b vdd op_1 vss sky130_fd_pr__res_high_po w=0.35 l=90
xr36c op_1 op_2 vss sky130_fd_pr__res_high_po w=0.35 l=90
xr36d op_2 op_3 vss sky130_fd_pr__res_high_po w=0.35 l=90
xr36e op_3 op_mid vss sky130_fd_pr__res_high_po w=0.35 l=90
xm42 on_mid rangeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 3 kOhm against 90 kOhm
xm43 op_mid rangeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 3 kOhm against 90 kOhm

* STRONGARM LATCH
xm1 xa op tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 2 um2, its offset divided by the preamplifier gain
xm2 xb on tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 2 um2, its offset divided by the preamplifier gain
* en in series with the clock, so the latch does not evaluate while the preamplifier is off
xm0 tail clk tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm0e tail_gate en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The cross-coupled pairs are longer than minimum for matching.
xm3 outa outb xa vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4.8 um2, 0.2 mV at the input
xm4 outb outa xb vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4.8 um2, 0.2 mV at the input
xm5 outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET TO VDD WHILE CLK IS LOW
xm7 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm8 xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm9 outa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm10 outb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT INVERTERS
* A latch gate loads outa and outb unequally, depending on the state it holds, and that
* acted as several millivolts of hysteresis. The inverters give both outputs the same load.
xm23 da outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm24 da outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm25 db outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm26 db outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR SET-RESET LATCH
* da and db are low in reset, which is the hold state of a NOR latch. da rises when inp > inn.
xm11 sa db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm12 qs qr sa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm13 qs db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm14 qs qr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm15 sb da vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm16 qr qs sb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm17 qr da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm18 qr qs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT BUFFER
* The dummy inverter on qs balances the latch load against the buffer on qr.
xm19 q qr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm20 q qr vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xm21 qd qs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm22 qd qs vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* WIRING ESTIMATES
cw_op op vss 2f
cw_op_mid op_mid vss 2f
cw_on_mid on_mid vss 2f
cw_nb_low nb_low vss 1f
cw_rangeb rangeb vss 2f
cw_on on vss 2f
cw_ptail ptail vss 2f
cw_nb nb vss 2f
cw_en en vss 2f
cw_cp cp vss 1f
cw_cn cn vss 1f
cw_tail tail vss 1f
cw_xa xa vss 1f
cw_xb xb vss 1f
cw_outa outa vss 1f
cw_outb outb vss 1f
cw_da da vss 1f
cw_db db vss 1f
cw_clk clk vss 3f
cw_q q vss 3f
.ends
