.subckt replica_bias iref range vb vbp vcp vcn vdd vss
* INPUT DIODE
* Every PMOS on vbp is this 2/2 unit (0.5 uA), because the model bins make a 4 um device carry a
* quarter less than two 2 um ones.
xinput0 iref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput1 iref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A metal strap joins drain and gate, so iref and vbp stay two pins of one net.
rstrap iref vbp sky130_fd_pr__res_generic_m1 w=0.5 l=2

* RANGE DECODE
xinverter_p rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinverter_n rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* UNIT LEGS INTO VB
* Two units a leg (1 uA). Legs 2 to 7 are switched off in the low-power range.
xleg0a vb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg0b vb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1a vb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg1b vb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2a leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg2b leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg3a leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg3b leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg4a leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg4b leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg5a leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg5b leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg6a leg6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg6b leg6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg7a leg7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleg7b leg7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch2 vb rangeb leg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch3 vb rangeb leg3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch4 vb rangeb leg4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch5 vb rangeb leg5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch6 vb rangeb leg6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch7 vb rangeb leg7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MIRROR CASCODE BIAS
* Low-voltage cascode bias from one unit current. The diode is the lvt device of the mirror
* cascodes, narrow and long, so its VSG exceeds theirs by the headroom of the mirror devices.
xcascode_diode vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ W/L 0.35, VSG 0.75 V at 1 uA
xcascode_sink vcp vb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3.2 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ read stack mirror device, one unit

* CANCEL CASCODE BIAS
* Clamp amplifier and cascode in series at the amplifier current, so vcn tracks the bitline level
xcancel_source vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_cascode vcn vcn cancel_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the clamp cascode
xcancel_amp cancel_mid cancel_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ as the clamp amplifier

* WIRING ESTIMATES
cw_vb vb vss 5f
cw_vbp vbp vss 10f
cw_rangeb rangeb vss 3f
.ends replica_bias
