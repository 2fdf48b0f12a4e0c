.subckt steer_driver en pre ip in dn vdd vss
* On a rising en the steered node is precharged while en is high and d1 still low, then joins
* vint once d1 and d2 are both high, so precharge and vint never overlap. On a falling en it
* leaves vint when d1 falls, and the dump opens only after the vint gate is low. Both ends of
* the vint window follow d1, so the window keeps its length.

* ENABLE INVERTER
xnenb enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives two gates
xpenb enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice the NMOS for equal edges

* DELAY D1
* Two long inverters set the precharge pulse, 0.9 ns at tt and 0.8 to 1.3 ns over the corners.
xnd1a d1a en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42          $ L = 1 for the pulse length
xpd1a d1a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26          $ L = 1 for the pulse length
xnd1 d1 d1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ L = 1 for the pulse length
xpd1 d1 d1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26           $ L = 1 for the pulse length

* DELAY D2
xnd2a d2a d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ minimum, break before make only
xpd2a d2a d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26       $ twice the NMOS
xnd2 d2 d2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum
xpd2 d2 d2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26        $ twice the NMOS

* PRECHARGE PULSE, NOR OF ENB AND D1
xnpre1 pre enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum
xnpre2 pre d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ minimum
xppre2 pre_mid d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ two in series, four times the NMOS
xppre1 pre enb pre_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series, four times the NMOS

* VINT GATE, NAND OF D1 AND D2
xnip1 ip d1 ip_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ two in series, twice minimum
xnip2 ip_mid d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ two in series, twice minimum
xpip1 ip d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26        $ parallel, as the NMOS pair
xpip2 ip d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26        $ parallel, as the NMOS pair
xnin in ip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ drives the steering switch gate
xpin in ip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ twice the NMOS

* DUMP GATE, NOR OF EN AND IN
xndn1 dn en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum
xndn2 dn in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum
xpdn2 dn_mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94     $ two in series, four times the NMOS
xpdn1 dn en dn_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94      $ two in series, four times the NMOS
.ends steer_driver
