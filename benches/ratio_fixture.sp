* SUPPLY
vsup vdd 0 {vdd}

* BIAS
* iref: the chip's bias sink draws 1.0 uA out of the pin, 100 MOhm and 1 pF of its own.
xbias iref range vb vbp vcp vcn vdd 0 replica_bias
ibias iref 0 1u
ribias iref 0 100meg
cibias iref 0 1p
vrange range_source 0 {rng * vdd}
rrange range_source range 1k

* CORE
xcore col_cd col_amp col_amp ref_cd can_cd vb vb vbp vcn
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wbl wblb vdd 0 column_core

* ACTIVATIONS
* The first nact activations are high.
vact0 act0_source 0 {(nact > 0) ? vdd : 0}
ract0 act0_source act0 1k
vact1 act1_source 0 {(nact > 1) ? vdd : 0}
ract1 act1_source act1 1k
vact2 act2_source 0 {(nact > 2) ? vdd : 0}
ract2 act2_source act2 1k
vact3 act3_source 0 {(nact > 3) ? vdd : 0}
ract3 act3_source act3 1k
vact4 act4_source 0 {(nact > 4) ? vdd : 0}
ract4 act4_source act4 1k
vact5 act5_source 0 {(nact > 5) ? vdd : 0}
ract5 act5_source act5 1k
vact6 act6_source 0 {(nact > 6) ? vdd : 0}
ract6 act6_source act6 1k
vact7 act7_source 0 {(nact > 7) ? vdd : 0}
ract7 act7_source act7 1k
vact8 act8_source 0 {(nact > 8) ? vdd : 0}
ract8 act8_source act8 1k
vact9 act9_source 0 {(nact > 9) ? vdd : 0}
ract9 act9_source act9 1k
vact10 act10_source 0 {(nact > 10) ? vdd : 0}
ract10 act10_source act10 1k
vact11 act11_source 0 {(nact > 11) ? vdd : 0}
ract11 act11_source act11 1k
vact12 act12_source 0 {(nact > 12) ? vdd : 0}
ract12 act12_source act12 1k
vact13 act13_source 0 {(nact > 13) ? vdd : 0}
ract13 act13_source act13 1k
vact14 act14_source 0 {(nact > 14) ? vdd : 0}
ract14 act14_source act14 1k
vact15 act15_source 0 {(nact > 15) ? vdd : 0}
ract15 act15_source act15 1k

* WRITE PORT IDLE
vwl wl_source 0 0
rwl0 wl_source wl0 1k
rwl1 wl_source wl1 1k
rwl2 wl_source wl2 1k
rwl3 wl_source wl3 1k
rwl4 wl_source wl4 1k
rwl5 wl_source wl5 1k
rwl6 wl_source wl6 1k
rwl7 wl_source wl7 1k
rwl8 wl_source wl8 1k
rwl9 wl_source wl9 1k
rwl10 wl_source wl10 1k
rwl11 wl_source wl11 1k
rwl12 wl_source wl12 1k
rwl13 wl_source wl13 1k
rwl14 wl_source wl14 1k
rwl15 wl_source wl15 1k
vwbl wbl_source 0 {vdd}
rwbl wbl_source wbl 1k
rwblb wbl_source wblb 1k

* MIRROR
xmirror col_cd col_out vcp trim0 trim1 trim2 trim3 vdd 0 cascode_mirror
.include $ROOT/benches/trim_pins.sp

* INTEGRATOR LEVEL
* The integrator holds the mirror output and the reference drain near mid-range (1.0 V) through its
* steering switches, so both currents are read from sources at that level.
vcolumn col_out 0 1.0
vreference ref_cd 0 1.0
vcancel can_cd 0 1.0

* WIRING ESTIMATES
cw_col_cd col_cd 0 15f
cw_vb vb 0 40f
cw_vbp vbp 0 30f
cw_vcp vcp 0 20f
cw_vcn vcn 0 20f

* LATCH STATES
* All weights 1. Each operating point is the start of a short transient with the latches held there.
.ic v(xcore.xcell0.q)={vdd} v(xcore.xcell0.qb)=0 v(xcore.xcell1.q)={vdd} v(xcore.xcell1.qb)=0 v(xcore.xcell2.q)={vdd} v(xcore.xcell2.qb)=0 v(xcore.xcell3.q)={vdd} v(xcore.xcell3.qb)=0
.ic v(xcore.xcell4.q)={vdd} v(xcore.xcell4.qb)=0 v(xcore.xcell5.q)={vdd} v(xcore.xcell5.qb)=0 v(xcore.xcell6.q)={vdd} v(xcore.xcell6.qb)=0 v(xcore.xcell7.q)={vdd} v(xcore.xcell7.qb)=0
.ic v(xcore.xcell8.q)={vdd} v(xcore.xcell8.qb)=0 v(xcore.xcell9.q)={vdd} v(xcore.xcell9.qb)=0 v(xcore.xcell10.q)={vdd} v(xcore.xcell10.qb)=0 v(xcore.xcell11.q)={vdd} v(xcore.xcell11.qb)=0
.ic v(xcore.xcell12.q)={vdd} v(xcore.xcell12.qb)=0 v(xcore.xcell13.q)={vdd} v(xcore.xcell13.qb)=0 v(xcore.xcell14.q)={vdd} v(xcore.xcell14.qb)=0 v(xcore.xcell15.q)={vdd} v(xcore.xcell15.qb)=0
