* Typed out by scripts/bench_fixtures.py; edit that script, not this file.
* LATCH STATES
* Every weight starts at 0, so the write is what sets the pattern.
.ic v(xdut.xcore.xcell0_q)=0 v(xdut.xcore.xcell0_qb)={vdd} v(xdut.xcore.xcell1_q)=0 v(xdut.xcore.xcell1_qb)={vdd} v(xdut.xcore.xcell2_q)=0 v(xdut.xcore.xcell2_qb)={vdd} v(xdut.xcore.xcell3_q)=0 v(xdut.xcore.xcell3_qb)={vdd}
.ic v(xdut.xcore.xcell4_q)=0 v(xdut.xcore.xcell4_qb)={vdd} v(xdut.xcore.xcell5_q)=0 v(xdut.xcore.xcell5_qb)={vdd} v(xdut.xcore.xcell6_q)=0 v(xdut.xcore.xcell6_qb)={vdd} v(xdut.xcore.xcell7_q)=0 v(xdut.xcore.xcell7_qb)={vdd}
.ic v(xdut.xcore.xcell8_q)=0 v(xdut.xcore.xcell8_qb)={vdd} v(xdut.xcore.xcell9_q)=0 v(xdut.xcore.xcell9_qb)={vdd} v(xdut.xcore.xcell10_q)=0 v(xdut.xcore.xcell10_qb)={vdd} v(xdut.xcore.xcell11_q)=0 v(xdut.xcore.xcell11_qb)={vdd}
.ic v(xdut.xcore.xcell12_q)=0 v(xdut.xcore.xcell12_qb)={vdd} v(xdut.xcore.xcell13_q)=0 v(xdut.xcore.xcell13_qb)={vdd} v(xdut.xcore.xcell14_q)=0 v(xdut.xcore.xcell14_qb)={vdd} v(xdut.xcore.xcell15_q)=0 v(xdut.xcore.xcell15_qb)={vdd}
