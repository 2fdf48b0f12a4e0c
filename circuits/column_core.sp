.subckt column_core col_cd col_amp col_cg ref_cd can_cd bias_cd vb vbp vcn
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wbl wblb vdd vss

* BIT CELLS
xcell0 bl act0 vb wl0 wbl wblb vdd vss bitcell
xcell1 bl act1 vb wl1 wbl wblb vdd vss bitcell
xcell2 bl act2 vb wl2 wbl wblb vdd vss bitcell
xcell3 bl act3 vb wl3 wbl wblb vdd vss bitcell
xcell4 bl act4 vb wl4 wbl wblb vdd vss bitcell
xcell5 bl act5 vb wl5 wbl wblb vdd vss bitcell
xcell6 bl act6 vb wl6 wbl wblb vdd vss bitcell
xcell7 bl act7 vb wl7 wbl wblb vdd vss bitcell
xcell8 bl act8 vb wl8 wbl wblb vdd vss bitcell
xcell9 bl act9 vb wl9 wbl wblb vdd vss bitcell
xcell10 bl act10 vb wl10 wbl wblb vdd vss bitcell
xcell11 bl act11 vb wl11 wbl wblb vdd vss bitcell
xcell12 bl act12 vb wl12 wbl wblb vdd vss bitcell
xcell13 bl act13 vb wl13 wbl wblb vdd vss bitcell
xcell14 bl act14 vb wl14 wbl wblb vdd vss bitcell
xcell15 bl act15 vb wl15 wbl wblb vdd vss bitcell

* KEEP-ALIVE
* Always on, so the column mirror never idles at zero products
xkeep bl vdd vdd vb vss read_stack

* COLUMN CLAMP
xclamp_col bl col_cd col_amp col_cg vbp vdd vss clamp

* BIAS STACKS
xbias0 bbl vdd vdd vb vss read_stack
xbias1 bbl vdd vdd vb vss read_stack
xbias2 bbl vdd vdd vb vss read_stack
xbias3 bbl vdd vdd vb vss read_stack
xbias4 bbl vdd vdd vb vss read_stack
xbias5 bbl vdd vdd vb vss read_stack
xbias6 bbl vdd vdd vb vss read_stack
xbias7 bbl vdd vdd vb vss read_stack
xclamp_bias bbl bias_cd bias_amp bias_amp vbp vdd vss clamp

* REFERENCE STACKS
xref0 rbl vdd vdd vb vss read_stack
xref1 rbl vdd vdd vb vss read_stack
xref2 rbl vdd vdd vb vss read_stack
xref3 rbl vdd vdd vb vss read_stack
xref4 rbl vdd vdd vb vss read_stack
xref5 rbl vdd vdd vb vss read_stack
xref6 rbl vdd vdd vb vss read_stack
xref7 rbl vdd vdd vb vss read_stack
xclamp_ref rbl ref_cd ref_amp ref_amp vbp vdd vss clamp

* CANCEL STACK
xcancel cbl vdd vdd vb vss read_stack
xcascode_cancel can_cd vcn cbl vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the clamp cascode, so vcn puts cbl near the bitline

* WIRING
* Drawn in layout/column_core.tcl; its extraction supplies the wire loads.
.ends column_core
