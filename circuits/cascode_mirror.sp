.subckt cascode_mirror in out vcp trim0 trim1 trim2 trim3 vdd vss

* INPUT HALF
* 91 unit devices of 2.4/0.5, 109 um2 for matching and W/L 437 so VSD,sat stays under 0.1 V.
* Every unit is its own instance, like the trim units, because the kit shifts the corner threshold
* by the instance width, and fingered devices moved the ratio by 1 % against the trim legs at sf.
* The xmi and xmo unit lines are typed out by scripts/mirror_units.py; the rest is hand-written.
xmi0 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi1 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi2 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi3 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi4 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi5 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi6 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi7 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi8 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi9 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi10 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi11 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi12 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi13 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi14 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi15 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi16 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi17 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi18 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi19 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi20 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi21 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi22 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi23 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi24 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi25 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi26 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi27 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi28 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi29 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi30 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi31 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi32 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi33 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi34 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi35 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi36 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi37 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi38 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi39 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi40 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi41 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi42 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi43 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi44 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi45 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi46 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi47 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi48 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi49 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi50 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi51 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi52 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi53 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi54 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi55 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi56 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi57 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi58 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi59 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi60 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi61 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi62 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi63 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi64 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi65 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi66 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi67 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi68 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi69 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi70 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi71 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi72 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi73 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi74 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi75 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi76 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi77 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi78 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi79 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi80 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi81 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi82 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi83 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi84 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi85 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi86 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi87 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi88 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi89 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmi90 ai in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xci in vcp ai vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=1.5 nf=6 ad=21.75 as=26.1 pd=56.9 ps=68.3  ; lvt is fine here, the cascodes are not a matched pair

* BASE LEGS
* 84 unit devices, alpha0 = 84/91
xmo0 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo1 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo2 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo3 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo4 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo5 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo6 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo7 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo8 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo9 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo10 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo11 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo12 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo13 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo14 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo15 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo16 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo17 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo18 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo19 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo20 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo21 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo22 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo23 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo24 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo25 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo26 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo27 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo28 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo29 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo30 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo31 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo32 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo33 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo34 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo35 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo36 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo37 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo38 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo39 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo40 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo41 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo42 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo43 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo44 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo45 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo46 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo47 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo48 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo49 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo50 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo51 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo52 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo53 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo54 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo55 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo56 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo57 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo58 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo59 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo60 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo61 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo62 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo63 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo64 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo65 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo66 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo67 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo68 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo69 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo70 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo71 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo72 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo73 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo74 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo75 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo76 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo77 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo78 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo79 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo80 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo81 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo82 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmo83 ao in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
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
xspt0 in off_unit1 gate_unit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsut0 gate_unit1 on_unit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnt1 in on_unit2 gate_unit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspt1 in off_unit2 gate_unit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsut1 gate_unit2 on_unit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnta in on_therm1 gate_therm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspta in off_therm1 gate_therm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsuta gate_therm1 on_therm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsntb in on_therm2 gate_therm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsptb in off_therm2 gate_therm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsutb gate_therm2 on_therm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsntc in on_therm3 gate_therm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsptc in off_therm3 gate_therm3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsutc gate_therm3 on_therm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
