.subckt cim_column vdd vss clk rst_n start range trim0 trim1 trim2 trim3
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wdata wen iref vth code0 code1 code2 code3 code4 code5 done

* BIAS
xbias iref range vb vbp vcp vcn vdd vss replica_bias

* COLUMN CORE
xcore col_cd col_amp col_amp ref_cd can_cd vb vb vbp vcn
+ act_held0 act_held1 act_held2 act_held3 act_held4 act_held5 act_held6 act_held7
+ act_held8 act_held9 act_held10 act_held11 act_held12 act_held13 act_held14 act_held15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wbl wblb vdd vss column_core

* WRITE PORT
xwrite wdata wen wbl wblb vdd vss write_driver

* MIRROR AND INTEGRATOR
xmirror col_cd col_out vcp trim0 trim1 trim2 trim3 vdd vss cascode_mirror
xint col_out ref_cd can_cd vint vth rst_int int_en can_en deint_en vdd vss integrator

* COMPARATOR AND SEQUENCER
xcmp vint vth clk deint_en range vbp cmp vdd vss strongarm
xseq clk rst_n start cmp
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ rst_int int_en can_en deint_en code0 code1 code2 code3 code4 code5 done
+ act_held0 act_held1 act_held2 act_held3 act_held4 act_held5 act_held6 act_held7
+ act_held8 act_held9 act_held10 act_held11 act_held12 act_held13 act_held14 act_held15
+ vdd vss sequencer

* WIRING ESTIMATES
cw_col_cd col_cd vss 15f
cw_col_out col_out vss 20f
cw_ref_cd ref_cd vss 20f
cw_can_cd can_cd vss 20f
cw_vint vint vss 25f
cw_vth vth vss 30f
cw_vb vb vss 40f
cw_vbp vbp vss 30f
cw_vcp vcp vss 20f
cw_vcn vcn vss 20f
cw_cmp cmp vss 5f
* Held activations run from the sequencer along the 173 um core to each cell, about 150 um of metal2.
cw_act_held0 act_held0 vss 15f
cw_act_held1 act_held1 vss 15f
cw_act_held2 act_held2 vss 15f
cw_act_held3 act_held3 vss 15f
cw_act_held4 act_held4 vss 15f
cw_act_held5 act_held5 vss 15f
cw_act_held6 act_held6 vss 15f
cw_act_held7 act_held7 vss 15f
cw_act_held8 act_held8 vss 15f
cw_act_held9 act_held9 vss 15f
cw_act_held10 act_held10 vss 15f
cw_act_held11 act_held11 vss 15f
cw_act_held12 act_held12 vss 15f
cw_act_held13 act_held13 vss 15f
cw_act_held14 act_held14 vss 15f
cw_act_held15 act_held15 vss 15f
.ends cim_column
