.subckt cascode_mirror in out vcp trim0 trim1 trim2 trim3 vdd vss

* INPUT HALF
* 91 unit fingers of 2.4/0.5, 109 um2 for matching and W/L 437 so VSD,sat stays under 0.1 V.
* The trim units are single fingers of the same size, so the main devices are fingered too.
xmi0 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=31.2 l=0.5 nf=13 ad=9.048 as=9.048 pd=62.98 ps=62.98
xmi1 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=31.2 l=0.5 nf=13 ad=9.048 as=9.048 pd=62.98 ps=62.98
xmi2 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=31.2 l=0.5 nf=13 ad=9.048 as=9.048 pd=62.98 ps=62.98
xmi3 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=31.2 l=0.5 nf=13 ad=9.048 as=9.048 pd=62.98 ps=62.98
xmi4 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=31.2 l=0.5 nf=13 ad=9.048 as=9.048 pd=62.98 ps=62.98
xmi5 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=31.2 l=0.5 nf=13 ad=9.048 as=9.048 pd=62.98 ps=62.98
xmi6 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=31.2 l=0.5 nf=13 ad=9.048 as=9.048 pd=62.98 ps=62.98
xci in vcp ai vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=1.5 nf=6 ad=21.75 as=26.1 pd=56.9 ps=68.3  ; lvt is fine here, the cascodes are not a matched pair

* BASE LEGS
* 84 unit fingers, alpha0 = 84/91
xmo0 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xmo1 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xmo2 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xmo3 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xmo4 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xmo5 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xmo6 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xco out vcp ao vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=1.5 nf=6 ad=21.75 as=26.1 pd=56.9 ps=68.3

* TRIM LEGS
* one unit (1.1 % of the input) each: trim0 1, trim1 2, three thermometer legs of 4
xmt0 ao gate_unit1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmt1a ao gate_unit2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmt1b ao gate_unit2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmta0 ao gate_therm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmta1 ao gate_therm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmta2 ao gate_therm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmta3 ao gate_therm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmtb0 ao gate_therm2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmtb1 ao gate_therm2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmtb2 ao gate_therm2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmtb3 ao gate_therm2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmtc0 ao gate_therm3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmtc1 ao gate_therm3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmtc2 ao gate_therm3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmtc3 ao gate_therm3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38

* LEG GATE SWITCHES
* The mirror gate sits anywhere from 0.5 to 1.5 V over the corners, so each leg gate is passed by
* both devices. An unused leg has its gate pulled to vdd.
xsnt0 in on_unit1 gate_unit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspt0 in off_unit1 gate_unit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsut0 gate_unit1 on_unit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnt1 in on_unit2 gate_unit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspt1 in off_unit2 gate_unit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsut1 gate_unit2 on_unit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnta in on_therm1 gate_therm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspta in off_therm1 gate_therm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsuta gate_therm1 on_therm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsntb in on_therm2 gate_therm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsptb in off_therm2 gate_therm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsutb gate_therm2 on_therm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsntc in on_therm3 gate_therm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsptc in off_therm3 gate_therm3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsutc gate_therm3 on_therm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIM DECODE
xni0 off_unit1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi0 off_unit1 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb0 on_unit1 off_unit1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb0 on_unit1 off_unit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni1 off_unit2 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1 off_unit2 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb1 on_unit2 off_unit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1 on_unit2 off_unit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* first leg, trim3 or trim2
xnnor2 off_therm1 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnnor3 off_therm1 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnor3 nor_mid trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpnor2 off_therm1 trim2 nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnia on_therm1 off_therm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpia on_therm1 off_therm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second leg, trim3
xni3 off_therm2 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi3 off_therm2 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnib on_therm2 off_therm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpib on_therm2 off_therm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* third leg, trim3 and trim2
xnnand3 off_therm3 trim3 nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnnand2 nand_mid trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnand3 off_therm3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnand2 off_therm3 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnic on_therm3 off_therm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpic on_therm3 off_therm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRING ESTIMATES
cw_in in vss 30f  ;* mirror gate bus over both halves
cw_out out vss 10f
cw_ai ai vss 5f
cw_ao ao vss 10f  ;* shared drain of base and trim legs
.ends cascode_mirror
