.subckt read_stack bl act wt vb vss
xact bl act mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic-rule minimum, a few mV at 1 uA
xweight mid wt tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic-rule minimum
xmirror tail vb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3.2 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 8 um2 for matching, W/L 0.78 for VDS,sat 0.13 V at 125 C
.ends read_stack
