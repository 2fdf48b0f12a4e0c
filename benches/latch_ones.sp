* Typed out by scripts/bench_fixtures.py; edit that script, not this file.
* LATCH STATES
* All weights 1, held by the operating point that starts each short transient
.ic v(xcore.xcell0.q)={vdd} v(xcore.xcell0.qb)=0 v(xcore.xcell1.q)={vdd} v(xcore.xcell1.qb)=0 v(xcore.xcell2.q)={vdd} v(xcore.xcell2.qb)=0 v(xcore.xcell3.q)={vdd} v(xcore.xcell3.qb)=0
.ic v(xcore.xcell4.q)={vdd} v(xcore.xcell4.qb)=0 v(xcore.xcell5.q)={vdd} v(xcore.xcell5.qb)=0 v(xcore.xcell6.q)={vdd} v(xcore.xcell6.qb)=0 v(xcore.xcell7.q)={vdd} v(xcore.xcell7.qb)=0
.ic v(xcore.xcell8.q)={vdd} v(xcore.xcell8.qb)=0 v(xcore.xcell9.q)={vdd} v(xcore.xcell9.qb)=0 v(xcore.xcell10.q)={vdd} v(xcore.xcell10.qb)=0 v(xcore.xcell11.q)={vdd} v(xcore.xcell11.qb)=0
.ic v(xcore.xcell12.q)={vdd} v(xcore.xcell12.qb)=0 v(xcore.xcell13.q)={vdd} v(xcore.xcell13.qb)=0 v(xcore.xcell14.q)={vdd} v(xcore.xcell14.qb)=0 v(xcore.xcell15.q)={vdd} v(xcore.xcell15.qb)=0
