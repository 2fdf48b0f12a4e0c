energy: conv sequence with each block of the column on its own 0 V supply probe
.include $ROOT/circuits/cim_column.sp
.include $ROOT/build/sequencer.sp

.include $ROOT/benches/conv_stimulus.sp
.include $ROOT/benches/column_pins.sp

* COLUMN, BLOCK BY BLOCK
* The instances of cim_column with the same nets, each block fed through its own probe.
vp_bias vdd vdd_bias 0
vp_core vdd vdd_core 0
vp_write vdd vdd_write 0
vp_mirror vdd vdd_mirror 0
vp_int vdd vdd_int 0
vp_cmp vdd vdd_cmp 0
vp_seq vdd vdd_seq 0
xbias iref range vb vbp vcp vcn vdd_bias 0 replica_bias
xcore col_cd col_amp col_amp ref_cd can_cd vb vb vbp vcn
+ act_held0 act_held1 act_held2 act_held3 act_held4 act_held5 act_held6 act_held7
+ act_held8 act_held9 act_held10 act_held11 act_held12 act_held13 act_held14 act_held15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wbl wblb vdd_core 0 column_core
xwrite wdata wen wbl wblb vdd_write 0 write_driver
xmirror col_cd col_out vcp trim0 trim1 trim2 trim3 vdd_mirror 0 cascode_mirror
xint col_out ref_cd can_cd vint vth rst_int int_en can_en deint_en vdd_int 0 integrator
xcmp vint vth clk deint_en range vbp cmp vdd_cmp 0 strongarm
xseq clk rst_n start cmp
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ rst_int int_en can_en deint_en code0 code1 code2 code3 code4 code5 done
+ act_held0 act_held1 act_held2 act_held3 act_held4 act_held5 act_held6 act_held7
+ act_held8 act_held9 act_held10 act_held11 act_held12 act_held13 act_held14 act_held15
+ vdd_seq 0 sequencer
cw_col_cd col_cd 0 15f
cw_col_out col_out 0 20f
cw_ref_cd ref_cd 0 20f
cw_can_cd can_cd 0 20f
cw_vint vint 0 25f
cw_vth vth 0 30f
cw_vb vb 0 40f
cw_vbp vbp 0 30f
cw_vcp vcp 0 20f
cw_vcn vcn 0 20f
cw_cmp cmp 0 5f
cw_act_held0 act_held0 0 15f
cw_act_held1 act_held1 0 15f
cw_act_held2 act_held2 0 15f
cw_act_held3 act_held3 0 15f
cw_act_held4 act_held4 0 15f
cw_act_held5 act_held5 0 15f
cw_act_held6 act_held6 0 15f
cw_act_held7 act_held7 0 15f
cw_act_held8 act_held8 0 15f
cw_act_held9 act_held9 0 15f
cw_act_held10 act_held10 0 15f
cw_act_held11 act_held11 0 15f
cw_act_held12 act_held12 0 15f
cw_act_held13 act_held13 0 15f
cw_act_held14 act_held14 0 15f
cw_act_held15 act_held15 0 15f

* OUTPUT LOADS
cload0 code0 0 22f
cload1 code1 0 22f
cload2 code2 0 22f
cload3 code3 0 22f
cload4 code4 0 22f
cload5 code5 0 22f
cloaddone done 0 22f

.ic v(xcore.xcell0_q)=0 v(xcore.xcell0_qb)={vdd} v(xcore.xcell1_q)=0 v(xcore.xcell1_qb)={vdd}
+ v(xcore.xcell2_q)=0 v(xcore.xcell2_qb)={vdd} v(xcore.xcell3_q)=0 v(xcore.xcell3_qb)={vdd}
+ v(xcore.xcell4_q)=0 v(xcore.xcell4_qb)={vdd} v(xcore.xcell5_q)=0 v(xcore.xcell5_qb)={vdd}
+ v(xcore.xcell6_q)=0 v(xcore.xcell6_qb)={vdd} v(xcore.xcell7_q)=0 v(xcore.xcell7_qb)={vdd}
+ v(xcore.xcell8_q)=0 v(xcore.xcell8_qb)={vdd} v(xcore.xcell9_q)=0 v(xcore.xcell9_qb)={vdd}
+ v(xcore.xcell10_q)=0 v(xcore.xcell10_qb)={vdd} v(xcore.xcell11_q)=0 v(xcore.xcell11_qb)={vdd}
+ v(xcore.xcell12_q)=0 v(xcore.xcell12_qb)={vdd} v(xcore.xcell13_q)=0 v(xcore.xcell13_qb)={vdd}
+ v(xcore.xcell14_q)=0 v(xcore.xcell14_qb)={vdd} v(xcore.xcell15_q)=0 v(xcore.xcell15_qb)={vdd}

.csparam e1 = {e1}
.csparam vdd_cs = {vdd}

.options klu method=gear
.tran 2n {tstop} 0 {tclk / 8}

* Energy of the full-scale conversion, from the clock edge that samples its start to its done
.control
set num_threads=1
save v(done) i(vsup) i(vp_bias) i(vp_core) i(vp_write) i(vp_mirror) i(vp_int) i(vp_cmp) i(vp_seq)
run
let half = vdd_cs/2
let tdone = -1
meas tran tdone when v(done)=$&half rise=2
if tdone lt 0
  echo "error: no done of the full-scale conversion"
  quit
end
let tconv_us = (tdone - e1)*1e6
echo "tconv_us = $&tconv_us"
let qsup = 0
meas tran qsup integ i(vsup) from=$&e1 to=$&tdone
let energy_pj = -qsup*vdd_cs*1e12
echo "energy_pj = $&energy_pj"
let qbias = 0
meas tran qbias integ i(vp_bias) from=$&e1 to=$&tdone
let energy_bias_pj = qbias*vdd_cs*1e12
echo "energy_bias_pj = $&energy_bias_pj"
let qcore = 0
meas tran qcore integ i(vp_core) from=$&e1 to=$&tdone
let energy_core_pj = qcore*vdd_cs*1e12
echo "energy_core_pj = $&energy_core_pj"
let qwrite = 0
meas tran qwrite integ i(vp_write) from=$&e1 to=$&tdone
let energy_write_pj = qwrite*vdd_cs*1e12
echo "energy_write_pj = $&energy_write_pj"
let qmirror = 0
meas tran qmirror integ i(vp_mirror) from=$&e1 to=$&tdone
let energy_mirror_pj = qmirror*vdd_cs*1e12
echo "energy_mirror_pj = $&energy_mirror_pj"
let qint = 0
meas tran qint integ i(vp_int) from=$&e1 to=$&tdone
let energy_int_pj = qint*vdd_cs*1e12
echo "energy_int_pj = $&energy_int_pj"
let qcmp = 0
meas tran qcmp integ i(vp_cmp) from=$&e1 to=$&tdone
let energy_cmp_pj = qcmp*vdd_cs*1e12
echo "energy_cmp_pj = $&energy_cmp_pj"
let qseq = 0
meas tran qseq integ i(vp_seq) from=$&e1 to=$&tdone
let energy_seq_pj = qseq*vdd_cs*1e12
echo "energy_seq_pj = $&energy_seq_pj"
quit
.endc
.end
