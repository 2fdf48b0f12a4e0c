* Typed out by scripts/bench_fixtures.py; edit that script, not this file.
* LATCH STATES
* Every weight starts at 0, so the write is what sets the pattern.
.ic v(xdut.xcore.xcell0.q)=0 v(xdut.xcore.xcell0.qb)={vdd} v(xdut.xcore.xcell1.q)=0 v(xdut.xcore.xcell1.qb)={vdd} v(xdut.xcore.xcell2.q)=0 v(xdut.xcore.xcell2.qb)={vdd} v(xdut.xcore.xcell3.q)=0 v(xdut.xcore.xcell3.qb)={vdd}
.ic v(xdut.xcore.xcell4.q)=0 v(xdut.xcore.xcell4.qb)={vdd} v(xdut.xcore.xcell5.q)=0 v(xdut.xcore.xcell5.qb)={vdd} v(xdut.xcore.xcell6.q)=0 v(xdut.xcore.xcell6.qb)={vdd} v(xdut.xcore.xcell7.q)=0 v(xdut.xcore.xcell7.qb)={vdd}
.ic v(xdut.xcore.xcell8.q)=0 v(xdut.xcore.xcell8.qb)={vdd} v(xdut.xcore.xcell9.q)=0 v(xdut.xcore.xcell9.qb)={vdd} v(xdut.xcore.xcell10.q)=0 v(xdut.xcore.xcell10.qb)={vdd} v(xdut.xcore.xcell11.q)=0 v(xdut.xcore.xcell11.qb)={vdd}
.ic v(xdut.xcore.xcell12.q)=0 v(xdut.xcore.xcell12.qb)={vdd} v(xdut.xcore.xcell13.q)=0 v(xdut.xcore.xcell13.qb)={vdd} v(xdut.xcore.xcell14.q)=0 v(xdut.xcore.xcell14.qb)={vdd} v(xdut.xcore.xcell15.q)=0 v(xdut.xcore.xcell15.qb)={vdd}
