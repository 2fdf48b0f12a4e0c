.subckt integrator col ref can vint vth rst_int int_en can_en deint_en vdd vss

* INTEGRATING CAPACITOR
* five units of 1.6 pF, under the 30 um limit of the generator
xc0 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
xc1 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
xc2 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
xc3 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
xc4 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2

* RESET SWITCH
* vint is near 0.7 V in reset, so the lvt NMOS carries it (settles in 6 clocks at 1.62 V and -40 C).
* The PMOS mainly returns part of the NMOS charge when the switch opens.
xrn vint rst_int vth vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp vint rstb vth vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrin rstb rst_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrip rstb rst_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* COLUMN STEERING
* Transmission gates, because no single device stays on from 0.7 to 1.37 V at 1.62 V and -40 C.
* Short PMOS for the least channel charge, sized for 5 mV at 18.5 uA and vint = 1.37 V.
xcip vint col_ip col vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcin vint col_in col vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The dump side is small because its drop only lifts the mirror output.
xcdp dump_p col_dp col vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdn dump_p col_dn col vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE STEERING
* sized for 5 mV at 8 uA and vint = 0.67 V
xfi vint ref_in ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd dump_n ref_dn ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CANCEL STEERING
xki vint can_in can vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkd dump_n can_dn can vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* PRECHARGE TO VTH
* Each steered node is pulled to vth for a short pulse before it joins vint, so its
* capacitance brings no charge from its dump level, which moves by 0.5 V over the corners.
* The dumps' own levels then no longer matter to vint.
xcpre vth col_pre col vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 fF of col settles in 0.2 ns
xfpre vth ref_pre ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpre vth can_pre can vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMP LEVELS
* column dump one lvt VSG above vth, reference and cancel dump one VGS below vdd
xdp vss vth dump_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
xdn vdd vdd dump_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* STEERING DRIVERS
* Each enable en is delayed twice, d1 by two long inverters (a pulse of 0.9 ns at tt, 0.8 to
* 1.3 ns over the corners) and d2 by two more short ones. On the rising edge the node is
* precharged while en is high and d1 low, then
* joins vint once d1 and d2 are both high, so precharge and vint never overlap. On the falling
* edge it leaves vint when d1 falls, and the dump turns on only after the vint gate is low.
* Both ends of the vint window follow d1, so the window keeps its length.
* col, int_en
xncol_enb col_enb int_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_enb col_enb int_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncol_d1a col_d1a int_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_d1a col_d1a int_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncol_d1 col_d1 col_d1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_d1 col_d1 col_d1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncol_d2a col_d2a col_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_d2a col_d2a col_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncol_d2 col_d2 col_d2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_d2 col_d2 col_d2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncol_pre1 col_pre col_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncol_pre2 col_pre col_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_pre2 col_pre_mid col_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpcol_pre1 col_pre col_enb col_pre_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xncol_ip1 col_ip col_d1 col_ip_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncol_ip2 col_ip_mid col_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpcol_ip1 col_ip col_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpcol_ip2 col_ip col_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncol_in col_in col_ip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcol_in col_in col_ip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncol_dn1 col_dn int_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncol_dn2 col_dn col_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_dn2 col_dn_mid col_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpcol_dn1 col_dn int_en col_dn_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xncol_dp col_dp col_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcol_dp col_dp col_dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ref, deint_en
xnref_enb ref_enb deint_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_enb ref_enb deint_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnref_d1a ref_d1a deint_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_d1a ref_d1a deint_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnref_d1 ref_d1 ref_d1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_d1 ref_d1 ref_d1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnref_d2a ref_d2a ref_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_d2a ref_d2a ref_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnref_d2 ref_d2 ref_d2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_d2 ref_d2 ref_d2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnref_pre1 ref_pre ref_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnref_pre2 ref_pre ref_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_pre2 ref_pre_mid ref_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpref_pre1 ref_pre ref_enb ref_pre_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnref_ip1 ref_ip ref_d1 ref_ip_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnref_ip2 ref_ip_mid ref_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpref_ip1 ref_ip ref_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpref_ip2 ref_ip ref_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnref_in ref_in ref_ip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_in ref_in ref_ip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref_dn1 ref_dn deint_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnref_dn2 ref_dn ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_dn2 ref_dn_mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpref_dn1 ref_dn deint_en ref_dn_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* can, can_en
xncan_enb can_enb can_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_enb can_enb can_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncan_d1a can_d1a can_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_d1a can_d1a can_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncan_d1 can_d1 can_d1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_d1 can_d1 can_d1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncan_d2a can_d2a can_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_d2a can_d2a can_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncan_d2 can_d2 can_d2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_d2 can_d2 can_d2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncan_pre1 can_pre can_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncan_pre2 can_pre can_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_pre2 can_pre_mid can_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpcan_pre1 can_pre can_enb can_pre_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xncan_ip1 can_ip can_d1 can_ip_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncan_ip2 can_ip_mid can_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpcan_ip1 can_ip can_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpcan_ip2 can_ip can_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncan_in can_in can_ip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcan_in can_in can_ip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncan_dn1 can_dn can_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncan_dn2 can_dn can_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_dn2 can_dn_mid can_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpcan_dn1 can_dn can_en can_dn_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* WIRING ESTIMATES
cw_vint vint vss 30f
cw_col col vss 10f
cw_ref ref vss 10f
cw_can can vss 10f
cw_dump_p dump_p vss 5f
cw_dump_n dump_n vss 5f
.ends integrator
