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
xcip vint col_a col vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcin vint col_an col vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The dump side is small because its drop only lifts the mirror output.
xcdp dump_p col_b col vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdn dump_p col_bn col vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE STEERING
* sized for 5 mV at 8 uA and vint = 0.67 V
xfi vint ref_an ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfd dump_n ref_bn ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CANCEL STEERING
xki vint can_an can vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkd dump_n can_bn can vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DUMP LEVELS
* The column dump sits one lvt VSG above vth. Its capacitance is kept small because make-before-break
* briefly ties it to vint at every column switching.
xdp vss vth dump_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
* reference and cancel dump, one VGS below vdd
xdn vdd vdd dump_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* MAKE-BEFORE-BREAK DRIVERS
* a = nor(en, b delayed) and b = nor(not en, a delayed) are never high together, so of each
* pair the switch that turns on always leads the one that turns off. a and b drive PMOS gates,
* their complements an and bn drive NMOS gates.

* column, int_en
xncol_enb col_enb int_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_enb col_enb int_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncol_nora1 col_a int_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncol_nora2 col_a col_bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_nora2 col_nora_mid col_bd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpcol_nora1 col_a int_en col_nora_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xncol_norb1 col_b col_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncol_norb2 col_b col_ad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_norb2 col_norb_mid col_ad vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpcol_norb1 col_b col_enb col_norb_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xncol_an col_an col_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcol_an col_an col_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncol_ad col_ad col_an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_ad col_ad col_an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncol_bn col_bn col_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcol_bn col_bn col_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncol_bd col_bd col_bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcol_bd col_bd col_bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference, deint_en
xnref_enb ref_enb deint_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_enb ref_enb deint_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnref_nora1 ref_a deint_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnref_nora2 ref_a ref_bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_nora2 ref_nora_mid ref_bd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpref_nora1 ref_a deint_en ref_nora_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnref_norb1 ref_b ref_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnref_norb2 ref_b ref_ad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_norb2 ref_norb_mid ref_ad vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpref_norb1 ref_b ref_enb ref_norb_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnref_an ref_an ref_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_an ref_an ref_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref_ad ref_ad ref_an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_ad ref_ad ref_an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnref_bn ref_bn ref_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_bn ref_bn ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref_bd ref_bd ref_bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpref_bd ref_bd ref_bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* cancel, can_en
xncan_enb can_enb can_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_enb can_enb can_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncan_nora1 can_a can_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncan_nora2 can_a can_bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_nora2 can_nora_mid can_bd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpcan_nora1 can_a can_en can_nora_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xncan_norb1 can_b can_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncan_norb2 can_b can_ad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_norb2 can_norb_mid can_ad vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpcan_norb1 can_b can_enb can_norb_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xncan_an can_an can_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcan_an can_an can_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncan_ad can_ad can_an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_ad can_ad can_an vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncan_bn can_bn can_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcan_bn can_bn can_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncan_bd can_bd can_bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcan_bd can_bd can_bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WIRING ESTIMATES
cw_vint vint vss 30f
cw_col col vss 10f
cw_ref ref vss 10f
cw_can can vss 10f
cw_dump_p dump_p vss 5f
cw_dump_n dump_n vss 5f
.ends integrator
