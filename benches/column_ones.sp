* Typed out by scripts/bench_fixtures.py; edit that script, not this file.
* LATCH STATES
* All weights 1 from the start, so no write is simulated.
.ic v(xdut.xcore.xcell0_q)={vdd} v(xdut.xcore.xcell0_qb)=0 v(xdut.xcore.xcell1_q)={vdd} v(xdut.xcore.xcell1_qb)=0 v(xdut.xcore.xcell2_q)={vdd} v(xdut.xcore.xcell2_qb)=0 v(xdut.xcore.xcell3_q)={vdd} v(xdut.xcore.xcell3_qb)=0
.ic v(xdut.xcore.xcell4_q)={vdd} v(xdut.xcore.xcell4_qb)=0 v(xdut.xcore.xcell5_q)={vdd} v(xdut.xcore.xcell5_qb)=0 v(xdut.xcore.xcell6_q)={vdd} v(xdut.xcore.xcell6_qb)=0 v(xdut.xcore.xcell7_q)={vdd} v(xdut.xcore.xcell7_qb)=0
.ic v(xdut.xcore.xcell8_q)={vdd} v(xdut.xcore.xcell8_qb)=0 v(xdut.xcore.xcell9_q)={vdd} v(xdut.xcore.xcell9_qb)=0 v(xdut.xcore.xcell10_q)={vdd} v(xdut.xcore.xcell10_qb)=0 v(xdut.xcore.xcell11_q)={vdd} v(xdut.xcore.xcell11_qb)=0
.ic v(xdut.xcore.xcell12_q)={vdd} v(xdut.xcore.xcell12_qb)=0 v(xdut.xcore.xcell13_q)={vdd} v(xdut.xcore.xcell13_qb)=0 v(xdut.xcore.xcell14_q)={vdd} v(xdut.xcore.xcell14_qb)=0 v(xdut.xcore.xcell15_q)={vdd} v(xdut.xcore.xcell15_qb)=0
