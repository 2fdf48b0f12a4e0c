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
xcol_driver int_en col_pre col_ip col_in col_dn vdd vss steer_driver
xref_driver deint_en ref_pre ref_ip ref_in ref_dn vdd vss steer_driver
xcan_driver can_en can_pre can_ip can_in can_dn vdd vss steer_driver
* The column dump is a transmission gate and needs dn inverted as well.
xncol_dp col_dp col_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the driver's in stage
xpcol_dp col_dp col_dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS

* WIRING ESTIMATES
cw_vint vint vss 30f
cw_col col vss 10f
cw_ref ref vss 10f
cw_can can vss 10f
cw_dump_p dump_p vss 5f
cw_dump_n dump_n vss 5f
.ends integrator
