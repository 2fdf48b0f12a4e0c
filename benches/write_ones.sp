* Typed out by scripts/bench_fixtures.py; edit that script, not this file.
* WRITE OF ONES
* Held on through the operating point, because an AC analysis can take no latch state from .ic.
* The nodesets keep the solver away from a false solution in which all 16 cells fight the shared
* 1 kOhm write lines and pull them down together.
vwl wl_source 0 {vdd}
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
vwblb wblb_source 0 0
rwbl wbl_source wbl 1k
rwblb wblb_source wblb 1k
.nodeset v(xcore.xcell0_q)={vdd} v(xcore.xcell0_qb)=0 v(xcore.xcell1_q)={vdd} v(xcore.xcell1_qb)=0 v(xcore.xcell2_q)={vdd} v(xcore.xcell2_qb)=0 v(xcore.xcell3_q)={vdd} v(xcore.xcell3_qb)=0
.nodeset v(xcore.xcell4_q)={vdd} v(xcore.xcell4_qb)=0 v(xcore.xcell5_q)={vdd} v(xcore.xcell5_qb)=0 v(xcore.xcell6_q)={vdd} v(xcore.xcell6_qb)=0 v(xcore.xcell7_q)={vdd} v(xcore.xcell7_qb)=0
.nodeset v(xcore.xcell8_q)={vdd} v(xcore.xcell8_qb)=0 v(xcore.xcell9_q)={vdd} v(xcore.xcell9_qb)=0 v(xcore.xcell10_q)={vdd} v(xcore.xcell10_qb)=0 v(xcore.xcell11_q)={vdd} v(xcore.xcell11_qb)=0
.nodeset v(xcore.xcell12_q)={vdd} v(xcore.xcell12_qb)=0 v(xcore.xcell13_q)={vdd} v(xcore.xcell13_qb)=0 v(xcore.xcell14_q)={vdd} v(xcore.xcell14_qb)=0 v(xcore.xcell15_q)={vdd} v(xcore.xcell15_qb)=0
