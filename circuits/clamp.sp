.subckt clamp bl cd amp cg vbp vdd vss
* CASCODE
xcascode cd cg bl vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L 16, VDS,sat 0.1 V at 17 units when cold

* AMPLIFIER
xamp amp bl vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ weak inversion, VGS and so the bitline near 0.38 V
xload amp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit of the iref diode, 0.5 uA in both ranges
xcomp amp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 208 fF dominant pole, clamp loop crossing near 7 MHz
.ends clamp
