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
.nodeset v(xcore.xcell0.q)={vdd} v(xcore.xcell0.qb)=0 v(xcore.xcell1.q)={vdd} v(xcore.xcell1.qb)=0 v(xcore.xcell2.q)={vdd} v(xcore.xcell2.qb)=0 v(xcore.xcell3.q)={vdd} v(xcore.xcell3.qb)=0
.nodeset v(xcore.xcell4.q)={vdd} v(xcore.xcell4.qb)=0 v(xcore.xcell5.q)={vdd} v(xcore.xcell5.qb)=0 v(xcore.xcell6.q)={vdd} v(xcore.xcell6.qb)=0 v(xcore.xcell7.q)={vdd} v(xcore.xcell7.qb)=0
.nodeset v(xcore.xcell8.q)={vdd} v(xcore.xcell8.qb)=0 v(xcore.xcell9.q)={vdd} v(xcore.xcell9.qb)=0 v(xcore.xcell10.q)={vdd} v(xcore.xcell10.qb)=0 v(xcore.xcell11.q)={vdd} v(xcore.xcell11.qb)=0
.nodeset v(xcore.xcell12.q)={vdd} v(xcore.xcell12.qb)=0 v(xcore.xcell13.q)={vdd} v(xcore.xcell13.qb)=0 v(xcore.xcell14.q)={vdd} v(xcore.xcell14.qb)=0 v(xcore.xcell15.q)={vdd} v(xcore.xcell15.qb)=0
