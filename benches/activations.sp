* Typed out by scripts/bench_fixtures.py; edit that script, not this file.
* ACTIVATIONS
* The first nact activations are high, each behind 1 kOhm.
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
