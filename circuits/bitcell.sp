.subckt bitcell bl act vb wl wbl wblb vdd vss
* LATCH
* Reads never pass the access devices, so the cell needs only writeability and can stay minimum.
xpullup_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpullup_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpulldown_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ACCESS
xaccess_q wbl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaccess_qb wblb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* READ STACK
xstack bl act q vb vss read_stack

* WIRING
* Drawn within column_core; its extraction supplies the wire loads.
.ends bitcell
