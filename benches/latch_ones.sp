* Typed out by scripts/bench_fixtures.py; edit that script, not this file.
* LATCH STATES
* All weights 1, held by the operating point that starts each short transient
.ic v(xcore.xcell0_q)={vdd} v(xcore.xcell0_qb)=0 v(xcore.xcell1_q)={vdd} v(xcore.xcell1_qb)=0 v(xcore.xcell2_q)={vdd} v(xcore.xcell2_qb)=0 v(xcore.xcell3_q)={vdd} v(xcore.xcell3_qb)=0
.ic v(xcore.xcell4_q)={vdd} v(xcore.xcell4_qb)=0 v(xcore.xcell5_q)={vdd} v(xcore.xcell5_qb)=0 v(xcore.xcell6_q)={vdd} v(xcore.xcell6_qb)=0 v(xcore.xcell7_q)={vdd} v(xcore.xcell7_qb)=0
.ic v(xcore.xcell8_q)={vdd} v(xcore.xcell8_qb)=0 v(xcore.xcell9_q)={vdd} v(xcore.xcell9_qb)=0 v(xcore.xcell10_q)={vdd} v(xcore.xcell10_qb)=0 v(xcore.xcell11_q)={vdd} v(xcore.xcell11_qb)=0
.ic v(xcore.xcell12_q)={vdd} v(xcore.xcell12_qb)=0 v(xcore.xcell13_q)={vdd} v(xcore.xcell13_qb)=0 v(xcore.xcell14_q)={vdd} v(xcore.xcell14_qb)=0 v(xcore.xcell15_q)={vdd} v(xcore.xcell15_qb)=0
