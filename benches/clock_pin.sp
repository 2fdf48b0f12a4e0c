* Typed out by scripts/bench_fixtures.py; edit that script, not this file.
* CLOCK PIN
* 320 clocks of 0.2 ns edges, the first rising at tclk_on, which each deck sets, behind 200 Ohm. The
* list names every corner: ngspice 45's periodic sources go wrong at their period boundaries, where
* the time over the period rounds down. The pulse source then set no breakpoint at the end of its
* rising edge, and the next step crossed the whole edge; a repeating list gave a spurious clock
* pulse at its boundary (doc/design_notes.md, Clock edges crossed in one step). After the last
* corner the clock stays low.
vclk clk_source 0 pwl({tclk_on + 0 * tclk} 0
+ {tclk_on + 0 * tclk + tedge} {vdd} {tclk_on + 0 * tclk + tclk / 2} {vdd} {tclk_on + 0 * tclk + tclk / 2 + tedge} 0 {tclk_on + 1 * tclk} 0
+ {tclk_on + 1 * tclk + tedge} {vdd} {tclk_on + 1 * tclk + tclk / 2} {vdd} {tclk_on + 1 * tclk + tclk / 2 + tedge} 0 {tclk_on + 2 * tclk} 0
+ {tclk_on + 2 * tclk + tedge} {vdd} {tclk_on + 2 * tclk + tclk / 2} {vdd} {tclk_on + 2 * tclk + tclk / 2 + tedge} 0 {tclk_on + 3 * tclk} 0
+ {tclk_on + 3 * tclk + tedge} {vdd} {tclk_on + 3 * tclk + tclk / 2} {vdd} {tclk_on + 3 * tclk + tclk / 2 + tedge} 0 {tclk_on + 4 * tclk} 0
+ {tclk_on + 4 * tclk + tedge} {vdd} {tclk_on + 4 * tclk + tclk / 2} {vdd} {tclk_on + 4 * tclk + tclk / 2 + tedge} 0 {tclk_on + 5 * tclk} 0
+ {tclk_on + 5 * tclk + tedge} {vdd} {tclk_on + 5 * tclk + tclk / 2} {vdd} {tclk_on + 5 * tclk + tclk / 2 + tedge} 0 {tclk_on + 6 * tclk} 0
+ {tclk_on + 6 * tclk + tedge} {vdd} {tclk_on + 6 * tclk + tclk / 2} {vdd} {tclk_on + 6 * tclk + tclk / 2 + tedge} 0 {tclk_on + 7 * tclk} 0
+ {tclk_on + 7 * tclk + tedge} {vdd} {tclk_on + 7 * tclk + tclk / 2} {vdd} {tclk_on + 7 * tclk + tclk / 2 + tedge} 0 {tclk_on + 8 * tclk} 0
+ {tclk_on + 8 * tclk + tedge} {vdd} {tclk_on + 8 * tclk + tclk / 2} {vdd} {tclk_on + 8 * tclk + tclk / 2 + tedge} 0 {tclk_on + 9 * tclk} 0
+ {tclk_on + 9 * tclk + tedge} {vdd} {tclk_on + 9 * tclk + tclk / 2} {vdd} {tclk_on + 9 * tclk + tclk / 2 + tedge} 0 {tclk_on + 10 * tclk} 0
+ {tclk_on + 10 * tclk + tedge} {vdd} {tclk_on + 10 * tclk + tclk / 2} {vdd} {tclk_on + 10 * tclk + tclk / 2 + tedge} 0 {tclk_on + 11 * tclk} 0
+ {tclk_on + 11 * tclk + tedge} {vdd} {tclk_on + 11 * tclk + tclk / 2} {vdd} {tclk_on + 11 * tclk + tclk / 2 + tedge} 0 {tclk_on + 12 * tclk} 0
+ {tclk_on + 12 * tclk + tedge} {vdd} {tclk_on + 12 * tclk + tclk / 2} {vdd} {tclk_on + 12 * tclk + tclk / 2 + tedge} 0 {tclk_on + 13 * tclk} 0
+ {tclk_on + 13 * tclk + tedge} {vdd} {tclk_on + 13 * tclk + tclk / 2} {vdd} {tclk_on + 13 * tclk + tclk / 2 + tedge} 0 {tclk_on + 14 * tclk} 0
+ {tclk_on + 14 * tclk + tedge} {vdd} {tclk_on + 14 * tclk + tclk / 2} {vdd} {tclk_on + 14 * tclk + tclk / 2 + tedge} 0 {tclk_on + 15 * tclk} 0
+ {tclk_on + 15 * tclk + tedge} {vdd} {tclk_on + 15 * tclk + tclk / 2} {vdd} {tclk_on + 15 * tclk + tclk / 2 + tedge} 0 {tclk_on + 16 * tclk} 0
+ {tclk_on + 16 * tclk + tedge} {vdd} {tclk_on + 16 * tclk + tclk / 2} {vdd} {tclk_on + 16 * tclk + tclk / 2 + tedge} 0 {tclk_on + 17 * tclk} 0
+ {tclk_on + 17 * tclk + tedge} {vdd} {tclk_on + 17 * tclk + tclk / 2} {vdd} {tclk_on + 17 * tclk + tclk / 2 + tedge} 0 {tclk_on + 18 * tclk} 0
+ {tclk_on + 18 * tclk + tedge} {vdd} {tclk_on + 18 * tclk + tclk / 2} {vdd} {tclk_on + 18 * tclk + tclk / 2 + tedge} 0 {tclk_on + 19 * tclk} 0
+ {tclk_on + 19 * tclk + tedge} {vdd} {tclk_on + 19 * tclk + tclk / 2} {vdd} {tclk_on + 19 * tclk + tclk / 2 + tedge} 0 {tclk_on + 20 * tclk} 0
+ {tclk_on + 20 * tclk + tedge} {vdd} {tclk_on + 20 * tclk + tclk / 2} {vdd} {tclk_on + 20 * tclk + tclk / 2 + tedge} 0 {tclk_on + 21 * tclk} 0
+ {tclk_on + 21 * tclk + tedge} {vdd} {tclk_on + 21 * tclk + tclk / 2} {vdd} {tclk_on + 21 * tclk + tclk / 2 + tedge} 0 {tclk_on + 22 * tclk} 0
+ {tclk_on + 22 * tclk + tedge} {vdd} {tclk_on + 22 * tclk + tclk / 2} {vdd} {tclk_on + 22 * tclk + tclk / 2 + tedge} 0 {tclk_on + 23 * tclk} 0
+ {tclk_on + 23 * tclk + tedge} {vdd} {tclk_on + 23 * tclk + tclk / 2} {vdd} {tclk_on + 23 * tclk + tclk / 2 + tedge} 0 {tclk_on + 24 * tclk} 0
+ {tclk_on + 24 * tclk + tedge} {vdd} {tclk_on + 24 * tclk + tclk / 2} {vdd} {tclk_on + 24 * tclk + tclk / 2 + tedge} 0 {tclk_on + 25 * tclk} 0
+ {tclk_on + 25 * tclk + tedge} {vdd} {tclk_on + 25 * tclk + tclk / 2} {vdd} {tclk_on + 25 * tclk + tclk / 2 + tedge} 0 {tclk_on + 26 * tclk} 0
+ {tclk_on + 26 * tclk + tedge} {vdd} {tclk_on + 26 * tclk + tclk / 2} {vdd} {tclk_on + 26 * tclk + tclk / 2 + tedge} 0 {tclk_on + 27 * tclk} 0
+ {tclk_on + 27 * tclk + tedge} {vdd} {tclk_on + 27 * tclk + tclk / 2} {vdd} {tclk_on + 27 * tclk + tclk / 2 + tedge} 0 {tclk_on + 28 * tclk} 0
+ {tclk_on + 28 * tclk + tedge} {vdd} {tclk_on + 28 * tclk + tclk / 2} {vdd} {tclk_on + 28 * tclk + tclk / 2 + tedge} 0 {tclk_on + 29 * tclk} 0
+ {tclk_on + 29 * tclk + tedge} {vdd} {tclk_on + 29 * tclk + tclk / 2} {vdd} {tclk_on + 29 * tclk + tclk / 2 + tedge} 0 {tclk_on + 30 * tclk} 0
+ {tclk_on + 30 * tclk + tedge} {vdd} {tclk_on + 30 * tclk + tclk / 2} {vdd} {tclk_on + 30 * tclk + tclk / 2 + tedge} 0 {tclk_on + 31 * tclk} 0
+ {tclk_on + 31 * tclk + tedge} {vdd} {tclk_on + 31 * tclk + tclk / 2} {vdd} {tclk_on + 31 * tclk + tclk / 2 + tedge} 0 {tclk_on + 32 * tclk} 0
+ {tclk_on + 32 * tclk + tedge} {vdd} {tclk_on + 32 * tclk + tclk / 2} {vdd} {tclk_on + 32 * tclk + tclk / 2 + tedge} 0 {tclk_on + 33 * tclk} 0
+ {tclk_on + 33 * tclk + tedge} {vdd} {tclk_on + 33 * tclk + tclk / 2} {vdd} {tclk_on + 33 * tclk + tclk / 2 + tedge} 0 {tclk_on + 34 * tclk} 0
+ {tclk_on + 34 * tclk + tedge} {vdd} {tclk_on + 34 * tclk + tclk / 2} {vdd} {tclk_on + 34 * tclk + tclk / 2 + tedge} 0 {tclk_on + 35 * tclk} 0
+ {tclk_on + 35 * tclk + tedge} {vdd} {tclk_on + 35 * tclk + tclk / 2} {vdd} {tclk_on + 35 * tclk + tclk / 2 + tedge} 0 {tclk_on + 36 * tclk} 0
+ {tclk_on + 36 * tclk + tedge} {vdd} {tclk_on + 36 * tclk + tclk / 2} {vdd} {tclk_on + 36 * tclk + tclk / 2 + tedge} 0 {tclk_on + 37 * tclk} 0
+ {tclk_on + 37 * tclk + tedge} {vdd} {tclk_on + 37 * tclk + tclk / 2} {vdd} {tclk_on + 37 * tclk + tclk / 2 + tedge} 0 {tclk_on + 38 * tclk} 0
+ {tclk_on + 38 * tclk + tedge} {vdd} {tclk_on + 38 * tclk + tclk / 2} {vdd} {tclk_on + 38 * tclk + tclk / 2 + tedge} 0 {tclk_on + 39 * tclk} 0
+ {tclk_on + 39 * tclk + tedge} {vdd} {tclk_on + 39 * tclk + tclk / 2} {vdd} {tclk_on + 39 * tclk + tclk / 2 + tedge} 0 {tclk_on + 40 * tclk} 0
+ {tclk_on + 40 * tclk + tedge} {vdd} {tclk_on + 40 * tclk + tclk / 2} {vdd} {tclk_on + 40 * tclk + tclk / 2 + tedge} 0 {tclk_on + 41 * tclk} 0
+ {tclk_on + 41 * tclk + tedge} {vdd} {tclk_on + 41 * tclk + tclk / 2} {vdd} {tclk_on + 41 * tclk + tclk / 2 + tedge} 0 {tclk_on + 42 * tclk} 0
+ {tclk_on + 42 * tclk + tedge} {vdd} {tclk_on + 42 * tclk + tclk / 2} {vdd} {tclk_on + 42 * tclk + tclk / 2 + tedge} 0 {tclk_on + 43 * tclk} 0
+ {tclk_on + 43 * tclk + tedge} {vdd} {tclk_on + 43 * tclk + tclk / 2} {vdd} {tclk_on + 43 * tclk + tclk / 2 + tedge} 0 {tclk_on + 44 * tclk} 0
+ {tclk_on + 44 * tclk + tedge} {vdd} {tclk_on + 44 * tclk + tclk / 2} {vdd} {tclk_on + 44 * tclk + tclk / 2 + tedge} 0 {tclk_on + 45 * tclk} 0
+ {tclk_on + 45 * tclk + tedge} {vdd} {tclk_on + 45 * tclk + tclk / 2} {vdd} {tclk_on + 45 * tclk + tclk / 2 + tedge} 0 {tclk_on + 46 * tclk} 0
+ {tclk_on + 46 * tclk + tedge} {vdd} {tclk_on + 46 * tclk + tclk / 2} {vdd} {tclk_on + 46 * tclk + tclk / 2 + tedge} 0 {tclk_on + 47 * tclk} 0
+ {tclk_on + 47 * tclk + tedge} {vdd} {tclk_on + 47 * tclk + tclk / 2} {vdd} {tclk_on + 47 * tclk + tclk / 2 + tedge} 0 {tclk_on + 48 * tclk} 0
+ {tclk_on + 48 * tclk + tedge} {vdd} {tclk_on + 48 * tclk + tclk / 2} {vdd} {tclk_on + 48 * tclk + tclk / 2 + tedge} 0 {tclk_on + 49 * tclk} 0
+ {tclk_on + 49 * tclk + tedge} {vdd} {tclk_on + 49 * tclk + tclk / 2} {vdd} {tclk_on + 49 * tclk + tclk / 2 + tedge} 0 {tclk_on + 50 * tclk} 0
+ {tclk_on + 50 * tclk + tedge} {vdd} {tclk_on + 50 * tclk + tclk / 2} {vdd} {tclk_on + 50 * tclk + tclk / 2 + tedge} 0 {tclk_on + 51 * tclk} 0
+ {tclk_on + 51 * tclk + tedge} {vdd} {tclk_on + 51 * tclk + tclk / 2} {vdd} {tclk_on + 51 * tclk + tclk / 2 + tedge} 0 {tclk_on + 52 * tclk} 0
+ {tclk_on + 52 * tclk + tedge} {vdd} {tclk_on + 52 * tclk + tclk / 2} {vdd} {tclk_on + 52 * tclk + tclk / 2 + tedge} 0 {tclk_on + 53 * tclk} 0
+ {tclk_on + 53 * tclk + tedge} {vdd} {tclk_on + 53 * tclk + tclk / 2} {vdd} {tclk_on + 53 * tclk + tclk / 2 + tedge} 0 {tclk_on + 54 * tclk} 0
+ {tclk_on + 54 * tclk + tedge} {vdd} {tclk_on + 54 * tclk + tclk / 2} {vdd} {tclk_on + 54 * tclk + tclk / 2 + tedge} 0 {tclk_on + 55 * tclk} 0
+ {tclk_on + 55 * tclk + tedge} {vdd} {tclk_on + 55 * tclk + tclk / 2} {vdd} {tclk_on + 55 * tclk + tclk / 2 + tedge} 0 {tclk_on + 56 * tclk} 0
+ {tclk_on + 56 * tclk + tedge} {vdd} {tclk_on + 56 * tclk + tclk / 2} {vdd} {tclk_on + 56 * tclk + tclk / 2 + tedge} 0 {tclk_on + 57 * tclk} 0
+ {tclk_on + 57 * tclk + tedge} {vdd} {tclk_on + 57 * tclk + tclk / 2} {vdd} {tclk_on + 57 * tclk + tclk / 2 + tedge} 0 {tclk_on + 58 * tclk} 0
+ {tclk_on + 58 * tclk + tedge} {vdd} {tclk_on + 58 * tclk + tclk / 2} {vdd} {tclk_on + 58 * tclk + tclk / 2 + tedge} 0 {tclk_on + 59 * tclk} 0
+ {tclk_on + 59 * tclk + tedge} {vdd} {tclk_on + 59 * tclk + tclk / 2} {vdd} {tclk_on + 59 * tclk + tclk / 2 + tedge} 0 {tclk_on + 60 * tclk} 0
+ {tclk_on + 60 * tclk + tedge} {vdd} {tclk_on + 60 * tclk + tclk / 2} {vdd} {tclk_on + 60 * tclk + tclk / 2 + tedge} 0 {tclk_on + 61 * tclk} 0
+ {tclk_on + 61 * tclk + tedge} {vdd} {tclk_on + 61 * tclk + tclk / 2} {vdd} {tclk_on + 61 * tclk + tclk / 2 + tedge} 0 {tclk_on + 62 * tclk} 0
+ {tclk_on + 62 * tclk + tedge} {vdd} {tclk_on + 62 * tclk + tclk / 2} {vdd} {tclk_on + 62 * tclk + tclk / 2 + tedge} 0 {tclk_on + 63 * tclk} 0
+ {tclk_on + 63 * tclk + tedge} {vdd} {tclk_on + 63 * tclk + tclk / 2} {vdd} {tclk_on + 63 * tclk + tclk / 2 + tedge} 0 {tclk_on + 64 * tclk} 0
+ {tclk_on + 64 * tclk + tedge} {vdd} {tclk_on + 64 * tclk + tclk / 2} {vdd} {tclk_on + 64 * tclk + tclk / 2 + tedge} 0 {tclk_on + 65 * tclk} 0
+ {tclk_on + 65 * tclk + tedge} {vdd} {tclk_on + 65 * tclk + tclk / 2} {vdd} {tclk_on + 65 * tclk + tclk / 2 + tedge} 0 {tclk_on + 66 * tclk} 0
+ {tclk_on + 66 * tclk + tedge} {vdd} {tclk_on + 66 * tclk + tclk / 2} {vdd} {tclk_on + 66 * tclk + tclk / 2 + tedge} 0 {tclk_on + 67 * tclk} 0
+ {tclk_on + 67 * tclk + tedge} {vdd} {tclk_on + 67 * tclk + tclk / 2} {vdd} {tclk_on + 67 * tclk + tclk / 2 + tedge} 0 {tclk_on + 68 * tclk} 0
+ {tclk_on + 68 * tclk + tedge} {vdd} {tclk_on + 68 * tclk + tclk / 2} {vdd} {tclk_on + 68 * tclk + tclk / 2 + tedge} 0 {tclk_on + 69 * tclk} 0
+ {tclk_on + 69 * tclk + tedge} {vdd} {tclk_on + 69 * tclk + tclk / 2} {vdd} {tclk_on + 69 * tclk + tclk / 2 + tedge} 0 {tclk_on + 70 * tclk} 0
+ {tclk_on + 70 * tclk + tedge} {vdd} {tclk_on + 70 * tclk + tclk / 2} {vdd} {tclk_on + 70 * tclk + tclk / 2 + tedge} 0 {tclk_on + 71 * tclk} 0
+ {tclk_on + 71 * tclk + tedge} {vdd} {tclk_on + 71 * tclk + tclk / 2} {vdd} {tclk_on + 71 * tclk + tclk / 2 + tedge} 0 {tclk_on + 72 * tclk} 0
+ {tclk_on + 72 * tclk + tedge} {vdd} {tclk_on + 72 * tclk + tclk / 2} {vdd} {tclk_on + 72 * tclk + tclk / 2 + tedge} 0 {tclk_on + 73 * tclk} 0
+ {tclk_on + 73 * tclk + tedge} {vdd} {tclk_on + 73 * tclk + tclk / 2} {vdd} {tclk_on + 73 * tclk + tclk / 2 + tedge} 0 {tclk_on + 74 * tclk} 0
+ {tclk_on + 74 * tclk + tedge} {vdd} {tclk_on + 74 * tclk + tclk / 2} {vdd} {tclk_on + 74 * tclk + tclk / 2 + tedge} 0 {tclk_on + 75 * tclk} 0
+ {tclk_on + 75 * tclk + tedge} {vdd} {tclk_on + 75 * tclk + tclk / 2} {vdd} {tclk_on + 75 * tclk + tclk / 2 + tedge} 0 {tclk_on + 76 * tclk} 0
+ {tclk_on + 76 * tclk + tedge} {vdd} {tclk_on + 76 * tclk + tclk / 2} {vdd} {tclk_on + 76 * tclk + tclk / 2 + tedge} 0 {tclk_on + 77 * tclk} 0
+ {tclk_on + 77 * tclk + tedge} {vdd} {tclk_on + 77 * tclk + tclk / 2} {vdd} {tclk_on + 77 * tclk + tclk / 2 + tedge} 0 {tclk_on + 78 * tclk} 0
+ {tclk_on + 78 * tclk + tedge} {vdd} {tclk_on + 78 * tclk + tclk / 2} {vdd} {tclk_on + 78 * tclk + tclk / 2 + tedge} 0 {tclk_on + 79 * tclk} 0
+ {tclk_on + 79 * tclk + tedge} {vdd} {tclk_on + 79 * tclk + tclk / 2} {vdd} {tclk_on + 79 * tclk + tclk / 2 + tedge} 0 {tclk_on + 80 * tclk} 0
+ {tclk_on + 80 * tclk + tedge} {vdd} {tclk_on + 80 * tclk + tclk / 2} {vdd} {tclk_on + 80 * tclk + tclk / 2 + tedge} 0 {tclk_on + 81 * tclk} 0
+ {tclk_on + 81 * tclk + tedge} {vdd} {tclk_on + 81 * tclk + tclk / 2} {vdd} {tclk_on + 81 * tclk + tclk / 2 + tedge} 0 {tclk_on + 82 * tclk} 0
+ {tclk_on + 82 * tclk + tedge} {vdd} {tclk_on + 82 * tclk + tclk / 2} {vdd} {tclk_on + 82 * tclk + tclk / 2 + tedge} 0 {tclk_on + 83 * tclk} 0
+ {tclk_on + 83 * tclk + tedge} {vdd} {tclk_on + 83 * tclk + tclk / 2} {vdd} {tclk_on + 83 * tclk + tclk / 2 + tedge} 0 {tclk_on + 84 * tclk} 0
+ {tclk_on + 84 * tclk + tedge} {vdd} {tclk_on + 84 * tclk + tclk / 2} {vdd} {tclk_on + 84 * tclk + tclk / 2 + tedge} 0 {tclk_on + 85 * tclk} 0
+ {tclk_on + 85 * tclk + tedge} {vdd} {tclk_on + 85 * tclk + tclk / 2} {vdd} {tclk_on + 85 * tclk + tclk / 2 + tedge} 0 {tclk_on + 86 * tclk} 0
+ {tclk_on + 86 * tclk + tedge} {vdd} {tclk_on + 86 * tclk + tclk / 2} {vdd} {tclk_on + 86 * tclk + tclk / 2 + tedge} 0 {tclk_on + 87 * tclk} 0
+ {tclk_on + 87 * tclk + tedge} {vdd} {tclk_on + 87 * tclk + tclk / 2} {vdd} {tclk_on + 87 * tclk + tclk / 2 + tedge} 0 {tclk_on + 88 * tclk} 0
+ {tclk_on + 88 * tclk + tedge} {vdd} {tclk_on + 88 * tclk + tclk / 2} {vdd} {tclk_on + 88 * tclk + tclk / 2 + tedge} 0 {tclk_on + 89 * tclk} 0
+ {tclk_on + 89 * tclk + tedge} {vdd} {tclk_on + 89 * tclk + tclk / 2} {vdd} {tclk_on + 89 * tclk + tclk / 2 + tedge} 0 {tclk_on + 90 * tclk} 0
+ {tclk_on + 90 * tclk + tedge} {vdd} {tclk_on + 90 * tclk + tclk / 2} {vdd} {tclk_on + 90 * tclk + tclk / 2 + tedge} 0 {tclk_on + 91 * tclk} 0
+ {tclk_on + 91 * tclk + tedge} {vdd} {tclk_on + 91 * tclk + tclk / 2} {vdd} {tclk_on + 91 * tclk + tclk / 2 + tedge} 0 {tclk_on + 92 * tclk} 0
+ {tclk_on + 92 * tclk + tedge} {vdd} {tclk_on + 92 * tclk + tclk / 2} {vdd} {tclk_on + 92 * tclk + tclk / 2 + tedge} 0 {tclk_on + 93 * tclk} 0
+ {tclk_on + 93 * tclk + tedge} {vdd} {tclk_on + 93 * tclk + tclk / 2} {vdd} {tclk_on + 93 * tclk + tclk / 2 + tedge} 0 {tclk_on + 94 * tclk} 0
+ {tclk_on + 94 * tclk + tedge} {vdd} {tclk_on + 94 * tclk + tclk / 2} {vdd} {tclk_on + 94 * tclk + tclk / 2 + tedge} 0 {tclk_on + 95 * tclk} 0
+ {tclk_on + 95 * tclk + tedge} {vdd} {tclk_on + 95 * tclk + tclk / 2} {vdd} {tclk_on + 95 * tclk + tclk / 2 + tedge} 0 {tclk_on + 96 * tclk} 0
+ {tclk_on + 96 * tclk + tedge} {vdd} {tclk_on + 96 * tclk + tclk / 2} {vdd} {tclk_on + 96 * tclk + tclk / 2 + tedge} 0 {tclk_on + 97 * tclk} 0
+ {tclk_on + 97 * tclk + tedge} {vdd} {tclk_on + 97 * tclk + tclk / 2} {vdd} {tclk_on + 97 * tclk + tclk / 2 + tedge} 0 {tclk_on + 98 * tclk} 0
+ {tclk_on + 98 * tclk + tedge} {vdd} {tclk_on + 98 * tclk + tclk / 2} {vdd} {tclk_on + 98 * tclk + tclk / 2 + tedge} 0 {tclk_on + 99 * tclk} 0
+ {tclk_on + 99 * tclk + tedge} {vdd} {tclk_on + 99 * tclk + tclk / 2} {vdd} {tclk_on + 99 * tclk + tclk / 2 + tedge} 0 {tclk_on + 100 * tclk} 0
+ {tclk_on + 100 * tclk + tedge} {vdd} {tclk_on + 100 * tclk + tclk / 2} {vdd} {tclk_on + 100 * tclk + tclk / 2 + tedge} 0 {tclk_on + 101 * tclk} 0
+ {tclk_on + 101 * tclk + tedge} {vdd} {tclk_on + 101 * tclk + tclk / 2} {vdd} {tclk_on + 101 * tclk + tclk / 2 + tedge} 0 {tclk_on + 102 * tclk} 0
+ {tclk_on + 102 * tclk + tedge} {vdd} {tclk_on + 102 * tclk + tclk / 2} {vdd} {tclk_on + 102 * tclk + tclk / 2 + tedge} 0 {tclk_on + 103 * tclk} 0
+ {tclk_on + 103 * tclk + tedge} {vdd} {tclk_on + 103 * tclk + tclk / 2} {vdd} {tclk_on + 103 * tclk + tclk / 2 + tedge} 0 {tclk_on + 104 * tclk} 0
+ {tclk_on + 104 * tclk + tedge} {vdd} {tclk_on + 104 * tclk + tclk / 2} {vdd} {tclk_on + 104 * tclk + tclk / 2 + tedge} 0 {tclk_on + 105 * tclk} 0
+ {tclk_on + 105 * tclk + tedge} {vdd} {tclk_on + 105 * tclk + tclk / 2} {vdd} {tclk_on + 105 * tclk + tclk / 2 + tedge} 0 {tclk_on + 106 * tclk} 0
+ {tclk_on + 106 * tclk + tedge} {vdd} {tclk_on + 106 * tclk + tclk / 2} {vdd} {tclk_on + 106 * tclk + tclk / 2 + tedge} 0 {tclk_on + 107 * tclk} 0
+ {tclk_on + 107 * tclk + tedge} {vdd} {tclk_on + 107 * tclk + tclk / 2} {vdd} {tclk_on + 107 * tclk + tclk / 2 + tedge} 0 {tclk_on + 108 * tclk} 0
+ {tclk_on + 108 * tclk + tedge} {vdd} {tclk_on + 108 * tclk + tclk / 2} {vdd} {tclk_on + 108 * tclk + tclk / 2 + tedge} 0 {tclk_on + 109 * tclk} 0
+ {tclk_on + 109 * tclk + tedge} {vdd} {tclk_on + 109 * tclk + tclk / 2} {vdd} {tclk_on + 109 * tclk + tclk / 2 + tedge} 0 {tclk_on + 110 * tclk} 0
+ {tclk_on + 110 * tclk + tedge} {vdd} {tclk_on + 110 * tclk + tclk / 2} {vdd} {tclk_on + 110 * tclk + tclk / 2 + tedge} 0 {tclk_on + 111 * tclk} 0
+ {tclk_on + 111 * tclk + tedge} {vdd} {tclk_on + 111 * tclk + tclk / 2} {vdd} {tclk_on + 111 * tclk + tclk / 2 + tedge} 0 {tclk_on + 112 * tclk} 0
+ {tclk_on + 112 * tclk + tedge} {vdd} {tclk_on + 112 * tclk + tclk / 2} {vdd} {tclk_on + 112 * tclk + tclk / 2 + tedge} 0 {tclk_on + 113 * tclk} 0
+ {tclk_on + 113 * tclk + tedge} {vdd} {tclk_on + 113 * tclk + tclk / 2} {vdd} {tclk_on + 113 * tclk + tclk / 2 + tedge} 0 {tclk_on + 114 * tclk} 0
+ {tclk_on + 114 * tclk + tedge} {vdd} {tclk_on + 114 * tclk + tclk / 2} {vdd} {tclk_on + 114 * tclk + tclk / 2 + tedge} 0 {tclk_on + 115 * tclk} 0
+ {tclk_on + 115 * tclk + tedge} {vdd} {tclk_on + 115 * tclk + tclk / 2} {vdd} {tclk_on + 115 * tclk + tclk / 2 + tedge} 0 {tclk_on + 116 * tclk} 0
+ {tclk_on + 116 * tclk + tedge} {vdd} {tclk_on + 116 * tclk + tclk / 2} {vdd} {tclk_on + 116 * tclk + tclk / 2 + tedge} 0 {tclk_on + 117 * tclk} 0
+ {tclk_on + 117 * tclk + tedge} {vdd} {tclk_on + 117 * tclk + tclk / 2} {vdd} {tclk_on + 117 * tclk + tclk / 2 + tedge} 0 {tclk_on + 118 * tclk} 0
+ {tclk_on + 118 * tclk + tedge} {vdd} {tclk_on + 118 * tclk + tclk / 2} {vdd} {tclk_on + 118 * tclk + tclk / 2 + tedge} 0 {tclk_on + 119 * tclk} 0
+ {tclk_on + 119 * tclk + tedge} {vdd} {tclk_on + 119 * tclk + tclk / 2} {vdd} {tclk_on + 119 * tclk + tclk / 2 + tedge} 0 {tclk_on + 120 * tclk} 0
+ {tclk_on + 120 * tclk + tedge} {vdd} {tclk_on + 120 * tclk + tclk / 2} {vdd} {tclk_on + 120 * tclk + tclk / 2 + tedge} 0 {tclk_on + 121 * tclk} 0
+ {tclk_on + 121 * tclk + tedge} {vdd} {tclk_on + 121 * tclk + tclk / 2} {vdd} {tclk_on + 121 * tclk + tclk / 2 + tedge} 0 {tclk_on + 122 * tclk} 0
+ {tclk_on + 122 * tclk + tedge} {vdd} {tclk_on + 122 * tclk + tclk / 2} {vdd} {tclk_on + 122 * tclk + tclk / 2 + tedge} 0 {tclk_on + 123 * tclk} 0
+ {tclk_on + 123 * tclk + tedge} {vdd} {tclk_on + 123 * tclk + tclk / 2} {vdd} {tclk_on + 123 * tclk + tclk / 2 + tedge} 0 {tclk_on + 124 * tclk} 0
+ {tclk_on + 124 * tclk + tedge} {vdd} {tclk_on + 124 * tclk + tclk / 2} {vdd} {tclk_on + 124 * tclk + tclk / 2 + tedge} 0 {tclk_on + 125 * tclk} 0
+ {tclk_on + 125 * tclk + tedge} {vdd} {tclk_on + 125 * tclk + tclk / 2} {vdd} {tclk_on + 125 * tclk + tclk / 2 + tedge} 0 {tclk_on + 126 * tclk} 0
+ {tclk_on + 126 * tclk + tedge} {vdd} {tclk_on + 126 * tclk + tclk / 2} {vdd} {tclk_on + 126 * tclk + tclk / 2 + tedge} 0 {tclk_on + 127 * tclk} 0
+ {tclk_on + 127 * tclk + tedge} {vdd} {tclk_on + 127 * tclk + tclk / 2} {vdd} {tclk_on + 127 * tclk + tclk / 2 + tedge} 0 {tclk_on + 128 * tclk} 0
+ {tclk_on + 128 * tclk + tedge} {vdd} {tclk_on + 128 * tclk + tclk / 2} {vdd} {tclk_on + 128 * tclk + tclk / 2 + tedge} 0 {tclk_on + 129 * tclk} 0
+ {tclk_on + 129 * tclk + tedge} {vdd} {tclk_on + 129 * tclk + tclk / 2} {vdd} {tclk_on + 129 * tclk + tclk / 2 + tedge} 0 {tclk_on + 130 * tclk} 0
+ {tclk_on + 130 * tclk + tedge} {vdd} {tclk_on + 130 * tclk + tclk / 2} {vdd} {tclk_on + 130 * tclk + tclk / 2 + tedge} 0 {tclk_on + 131 * tclk} 0
+ {tclk_on + 131 * tclk + tedge} {vdd} {tclk_on + 131 * tclk + tclk / 2} {vdd} {tclk_on + 131 * tclk + tclk / 2 + tedge} 0 {tclk_on + 132 * tclk} 0
+ {tclk_on + 132 * tclk + tedge} {vdd} {tclk_on + 132 * tclk + tclk / 2} {vdd} {tclk_on + 132 * tclk + tclk / 2 + tedge} 0 {tclk_on + 133 * tclk} 0
+ {tclk_on + 133 * tclk + tedge} {vdd} {tclk_on + 133 * tclk + tclk / 2} {vdd} {tclk_on + 133 * tclk + tclk / 2 + tedge} 0 {tclk_on + 134 * tclk} 0
+ {tclk_on + 134 * tclk + tedge} {vdd} {tclk_on + 134 * tclk + tclk / 2} {vdd} {tclk_on + 134 * tclk + tclk / 2 + tedge} 0 {tclk_on + 135 * tclk} 0
+ {tclk_on + 135 * tclk + tedge} {vdd} {tclk_on + 135 * tclk + tclk / 2} {vdd} {tclk_on + 135 * tclk + tclk / 2 + tedge} 0 {tclk_on + 136 * tclk} 0
+ {tclk_on + 136 * tclk + tedge} {vdd} {tclk_on + 136 * tclk + tclk / 2} {vdd} {tclk_on + 136 * tclk + tclk / 2 + tedge} 0 {tclk_on + 137 * tclk} 0
+ {tclk_on + 137 * tclk + tedge} {vdd} {tclk_on + 137 * tclk + tclk / 2} {vdd} {tclk_on + 137 * tclk + tclk / 2 + tedge} 0 {tclk_on + 138 * tclk} 0
+ {tclk_on + 138 * tclk + tedge} {vdd} {tclk_on + 138 * tclk + tclk / 2} {vdd} {tclk_on + 138 * tclk + tclk / 2 + tedge} 0 {tclk_on + 139 * tclk} 0
+ {tclk_on + 139 * tclk + tedge} {vdd} {tclk_on + 139 * tclk + tclk / 2} {vdd} {tclk_on + 139 * tclk + tclk / 2 + tedge} 0 {tclk_on + 140 * tclk} 0
+ {tclk_on + 140 * tclk + tedge} {vdd} {tclk_on + 140 * tclk + tclk / 2} {vdd} {tclk_on + 140 * tclk + tclk / 2 + tedge} 0 {tclk_on + 141 * tclk} 0
+ {tclk_on + 141 * tclk + tedge} {vdd} {tclk_on + 141 * tclk + tclk / 2} {vdd} {tclk_on + 141 * tclk + tclk / 2 + tedge} 0 {tclk_on + 142 * tclk} 0
+ {tclk_on + 142 * tclk + tedge} {vdd} {tclk_on + 142 * tclk + tclk / 2} {vdd} {tclk_on + 142 * tclk + tclk / 2 + tedge} 0 {tclk_on + 143 * tclk} 0
+ {tclk_on + 143 * tclk + tedge} {vdd} {tclk_on + 143 * tclk + tclk / 2} {vdd} {tclk_on + 143 * tclk + tclk / 2 + tedge} 0 {tclk_on + 144 * tclk} 0
+ {tclk_on + 144 * tclk + tedge} {vdd} {tclk_on + 144 * tclk + tclk / 2} {vdd} {tclk_on + 144 * tclk + tclk / 2 + tedge} 0 {tclk_on + 145 * tclk} 0
+ {tclk_on + 145 * tclk + tedge} {vdd} {tclk_on + 145 * tclk + tclk / 2} {vdd} {tclk_on + 145 * tclk + tclk / 2 + tedge} 0 {tclk_on + 146 * tclk} 0
+ {tclk_on + 146 * tclk + tedge} {vdd} {tclk_on + 146 * tclk + tclk / 2} {vdd} {tclk_on + 146 * tclk + tclk / 2 + tedge} 0 {tclk_on + 147 * tclk} 0
+ {tclk_on + 147 * tclk + tedge} {vdd} {tclk_on + 147 * tclk + tclk / 2} {vdd} {tclk_on + 147 * tclk + tclk / 2 + tedge} 0 {tclk_on + 148 * tclk} 0
+ {tclk_on + 148 * tclk + tedge} {vdd} {tclk_on + 148 * tclk + tclk / 2} {vdd} {tclk_on + 148 * tclk + tclk / 2 + tedge} 0 {tclk_on + 149 * tclk} 0
+ {tclk_on + 149 * tclk + tedge} {vdd} {tclk_on + 149 * tclk + tclk / 2} {vdd} {tclk_on + 149 * tclk + tclk / 2 + tedge} 0 {tclk_on + 150 * tclk} 0
+ {tclk_on + 150 * tclk + tedge} {vdd} {tclk_on + 150 * tclk + tclk / 2} {vdd} {tclk_on + 150 * tclk + tclk / 2 + tedge} 0 {tclk_on + 151 * tclk} 0
+ {tclk_on + 151 * tclk + tedge} {vdd} {tclk_on + 151 * tclk + tclk / 2} {vdd} {tclk_on + 151 * tclk + tclk / 2 + tedge} 0 {tclk_on + 152 * tclk} 0
+ {tclk_on + 152 * tclk + tedge} {vdd} {tclk_on + 152 * tclk + tclk / 2} {vdd} {tclk_on + 152 * tclk + tclk / 2 + tedge} 0 {tclk_on + 153 * tclk} 0
+ {tclk_on + 153 * tclk + tedge} {vdd} {tclk_on + 153 * tclk + tclk / 2} {vdd} {tclk_on + 153 * tclk + tclk / 2 + tedge} 0 {tclk_on + 154 * tclk} 0
+ {tclk_on + 154 * tclk + tedge} {vdd} {tclk_on + 154 * tclk + tclk / 2} {vdd} {tclk_on + 154 * tclk + tclk / 2 + tedge} 0 {tclk_on + 155 * tclk} 0
+ {tclk_on + 155 * tclk + tedge} {vdd} {tclk_on + 155 * tclk + tclk / 2} {vdd} {tclk_on + 155 * tclk + tclk / 2 + tedge} 0 {tclk_on + 156 * tclk} 0
+ {tclk_on + 156 * tclk + tedge} {vdd} {tclk_on + 156 * tclk + tclk / 2} {vdd} {tclk_on + 156 * tclk + tclk / 2 + tedge} 0 {tclk_on + 157 * tclk} 0
+ {tclk_on + 157 * tclk + tedge} {vdd} {tclk_on + 157 * tclk + tclk / 2} {vdd} {tclk_on + 157 * tclk + tclk / 2 + tedge} 0 {tclk_on + 158 * tclk} 0
+ {tclk_on + 158 * tclk + tedge} {vdd} {tclk_on + 158 * tclk + tclk / 2} {vdd} {tclk_on + 158 * tclk + tclk / 2 + tedge} 0 {tclk_on + 159 * tclk} 0
+ {tclk_on + 159 * tclk + tedge} {vdd} {tclk_on + 159 * tclk + tclk / 2} {vdd} {tclk_on + 159 * tclk + tclk / 2 + tedge} 0 {tclk_on + 160 * tclk} 0
+ {tclk_on + 160 * tclk + tedge} {vdd} {tclk_on + 160 * tclk + tclk / 2} {vdd} {tclk_on + 160 * tclk + tclk / 2 + tedge} 0 {tclk_on + 161 * tclk} 0
+ {tclk_on + 161 * tclk + tedge} {vdd} {tclk_on + 161 * tclk + tclk / 2} {vdd} {tclk_on + 161 * tclk + tclk / 2 + tedge} 0 {tclk_on + 162 * tclk} 0
+ {tclk_on + 162 * tclk + tedge} {vdd} {tclk_on + 162 * tclk + tclk / 2} {vdd} {tclk_on + 162 * tclk + tclk / 2 + tedge} 0 {tclk_on + 163 * tclk} 0
+ {tclk_on + 163 * tclk + tedge} {vdd} {tclk_on + 163 * tclk + tclk / 2} {vdd} {tclk_on + 163 * tclk + tclk / 2 + tedge} 0 {tclk_on + 164 * tclk} 0
+ {tclk_on + 164 * tclk + tedge} {vdd} {tclk_on + 164 * tclk + tclk / 2} {vdd} {tclk_on + 164 * tclk + tclk / 2 + tedge} 0 {tclk_on + 165 * tclk} 0
+ {tclk_on + 165 * tclk + tedge} {vdd} {tclk_on + 165 * tclk + tclk / 2} {vdd} {tclk_on + 165 * tclk + tclk / 2 + tedge} 0 {tclk_on + 166 * tclk} 0
+ {tclk_on + 166 * tclk + tedge} {vdd} {tclk_on + 166 * tclk + tclk / 2} {vdd} {tclk_on + 166 * tclk + tclk / 2 + tedge} 0 {tclk_on + 167 * tclk} 0
+ {tclk_on + 167 * tclk + tedge} {vdd} {tclk_on + 167 * tclk + tclk / 2} {vdd} {tclk_on + 167 * tclk + tclk / 2 + tedge} 0 {tclk_on + 168 * tclk} 0
+ {tclk_on + 168 * tclk + tedge} {vdd} {tclk_on + 168 * tclk + tclk / 2} {vdd} {tclk_on + 168 * tclk + tclk / 2 + tedge} 0 {tclk_on + 169 * tclk} 0
+ {tclk_on + 169 * tclk + tedge} {vdd} {tclk_on + 169 * tclk + tclk / 2} {vdd} {tclk_on + 169 * tclk + tclk / 2 + tedge} 0 {tclk_on + 170 * tclk} 0
+ {tclk_on + 170 * tclk + tedge} {vdd} {tclk_on + 170 * tclk + tclk / 2} {vdd} {tclk_on + 170 * tclk + tclk / 2 + tedge} 0 {tclk_on + 171 * tclk} 0
+ {tclk_on + 171 * tclk + tedge} {vdd} {tclk_on + 171 * tclk + tclk / 2} {vdd} {tclk_on + 171 * tclk + tclk / 2 + tedge} 0 {tclk_on + 172 * tclk} 0
+ {tclk_on + 172 * tclk + tedge} {vdd} {tclk_on + 172 * tclk + tclk / 2} {vdd} {tclk_on + 172 * tclk + tclk / 2 + tedge} 0 {tclk_on + 173 * tclk} 0
+ {tclk_on + 173 * tclk + tedge} {vdd} {tclk_on + 173 * tclk + tclk / 2} {vdd} {tclk_on + 173 * tclk + tclk / 2 + tedge} 0 {tclk_on + 174 * tclk} 0
+ {tclk_on + 174 * tclk + tedge} {vdd} {tclk_on + 174 * tclk + tclk / 2} {vdd} {tclk_on + 174 * tclk + tclk / 2 + tedge} 0 {tclk_on + 175 * tclk} 0
+ {tclk_on + 175 * tclk + tedge} {vdd} {tclk_on + 175 * tclk + tclk / 2} {vdd} {tclk_on + 175 * tclk + tclk / 2 + tedge} 0 {tclk_on + 176 * tclk} 0
+ {tclk_on + 176 * tclk + tedge} {vdd} {tclk_on + 176 * tclk + tclk / 2} {vdd} {tclk_on + 176 * tclk + tclk / 2 + tedge} 0 {tclk_on + 177 * tclk} 0
+ {tclk_on + 177 * tclk + tedge} {vdd} {tclk_on + 177 * tclk + tclk / 2} {vdd} {tclk_on + 177 * tclk + tclk / 2 + tedge} 0 {tclk_on + 178 * tclk} 0
+ {tclk_on + 178 * tclk + tedge} {vdd} {tclk_on + 178 * tclk + tclk / 2} {vdd} {tclk_on + 178 * tclk + tclk / 2 + tedge} 0 {tclk_on + 179 * tclk} 0
+ {tclk_on + 179 * tclk + tedge} {vdd} {tclk_on + 179 * tclk + tclk / 2} {vdd} {tclk_on + 179 * tclk + tclk / 2 + tedge} 0 {tclk_on + 180 * tclk} 0
+ {tclk_on + 180 * tclk + tedge} {vdd} {tclk_on + 180 * tclk + tclk / 2} {vdd} {tclk_on + 180 * tclk + tclk / 2 + tedge} 0 {tclk_on + 181 * tclk} 0
+ {tclk_on + 181 * tclk + tedge} {vdd} {tclk_on + 181 * tclk + tclk / 2} {vdd} {tclk_on + 181 * tclk + tclk / 2 + tedge} 0 {tclk_on + 182 * tclk} 0
+ {tclk_on + 182 * tclk + tedge} {vdd} {tclk_on + 182 * tclk + tclk / 2} {vdd} {tclk_on + 182 * tclk + tclk / 2 + tedge} 0 {tclk_on + 183 * tclk} 0
+ {tclk_on + 183 * tclk + tedge} {vdd} {tclk_on + 183 * tclk + tclk / 2} {vdd} {tclk_on + 183 * tclk + tclk / 2 + tedge} 0 {tclk_on + 184 * tclk} 0
+ {tclk_on + 184 * tclk + tedge} {vdd} {tclk_on + 184 * tclk + tclk / 2} {vdd} {tclk_on + 184 * tclk + tclk / 2 + tedge} 0 {tclk_on + 185 * tclk} 0
+ {tclk_on + 185 * tclk + tedge} {vdd} {tclk_on + 185 * tclk + tclk / 2} {vdd} {tclk_on + 185 * tclk + tclk / 2 + tedge} 0 {tclk_on + 186 * tclk} 0
+ {tclk_on + 186 * tclk + tedge} {vdd} {tclk_on + 186 * tclk + tclk / 2} {vdd} {tclk_on + 186 * tclk + tclk / 2 + tedge} 0 {tclk_on + 187 * tclk} 0
+ {tclk_on + 187 * tclk + tedge} {vdd} {tclk_on + 187 * tclk + tclk / 2} {vdd} {tclk_on + 187 * tclk + tclk / 2 + tedge} 0 {tclk_on + 188 * tclk} 0
+ {tclk_on + 188 * tclk + tedge} {vdd} {tclk_on + 188 * tclk + tclk / 2} {vdd} {tclk_on + 188 * tclk + tclk / 2 + tedge} 0 {tclk_on + 189 * tclk} 0
+ {tclk_on + 189 * tclk + tedge} {vdd} {tclk_on + 189 * tclk + tclk / 2} {vdd} {tclk_on + 189 * tclk + tclk / 2 + tedge} 0 {tclk_on + 190 * tclk} 0
+ {tclk_on + 190 * tclk + tedge} {vdd} {tclk_on + 190 * tclk + tclk / 2} {vdd} {tclk_on + 190 * tclk + tclk / 2 + tedge} 0 {tclk_on + 191 * tclk} 0
+ {tclk_on + 191 * tclk + tedge} {vdd} {tclk_on + 191 * tclk + tclk / 2} {vdd} {tclk_on + 191 * tclk + tclk / 2 + tedge} 0 {tclk_on + 192 * tclk} 0
+ {tclk_on + 192 * tclk + tedge} {vdd} {tclk_on + 192 * tclk + tclk / 2} {vdd} {tclk_on + 192 * tclk + tclk / 2 + tedge} 0 {tclk_on + 193 * tclk} 0
+ {tclk_on + 193 * tclk + tedge} {vdd} {tclk_on + 193 * tclk + tclk / 2} {vdd} {tclk_on + 193 * tclk + tclk / 2 + tedge} 0 {tclk_on + 194 * tclk} 0
+ {tclk_on + 194 * tclk + tedge} {vdd} {tclk_on + 194 * tclk + tclk / 2} {vdd} {tclk_on + 194 * tclk + tclk / 2 + tedge} 0 {tclk_on + 195 * tclk} 0
+ {tclk_on + 195 * tclk + tedge} {vdd} {tclk_on + 195 * tclk + tclk / 2} {vdd} {tclk_on + 195 * tclk + tclk / 2 + tedge} 0 {tclk_on + 196 * tclk} 0
+ {tclk_on + 196 * tclk + tedge} {vdd} {tclk_on + 196 * tclk + tclk / 2} {vdd} {tclk_on + 196 * tclk + tclk / 2 + tedge} 0 {tclk_on + 197 * tclk} 0
+ {tclk_on + 197 * tclk + tedge} {vdd} {tclk_on + 197 * tclk + tclk / 2} {vdd} {tclk_on + 197 * tclk + tclk / 2 + tedge} 0 {tclk_on + 198 * tclk} 0
+ {tclk_on + 198 * tclk + tedge} {vdd} {tclk_on + 198 * tclk + tclk / 2} {vdd} {tclk_on + 198 * tclk + tclk / 2 + tedge} 0 {tclk_on + 199 * tclk} 0
+ {tclk_on + 199 * tclk + tedge} {vdd} {tclk_on + 199 * tclk + tclk / 2} {vdd} {tclk_on + 199 * tclk + tclk / 2 + tedge} 0 {tclk_on + 200 * tclk} 0
+ {tclk_on + 200 * tclk + tedge} {vdd} {tclk_on + 200 * tclk + tclk / 2} {vdd} {tclk_on + 200 * tclk + tclk / 2 + tedge} 0 {tclk_on + 201 * tclk} 0
+ {tclk_on + 201 * tclk + tedge} {vdd} {tclk_on + 201 * tclk + tclk / 2} {vdd} {tclk_on + 201 * tclk + tclk / 2 + tedge} 0 {tclk_on + 202 * tclk} 0
+ {tclk_on + 202 * tclk + tedge} {vdd} {tclk_on + 202 * tclk + tclk / 2} {vdd} {tclk_on + 202 * tclk + tclk / 2 + tedge} 0 {tclk_on + 203 * tclk} 0
+ {tclk_on + 203 * tclk + tedge} {vdd} {tclk_on + 203 * tclk + tclk / 2} {vdd} {tclk_on + 203 * tclk + tclk / 2 + tedge} 0 {tclk_on + 204 * tclk} 0
+ {tclk_on + 204 * tclk + tedge} {vdd} {tclk_on + 204 * tclk + tclk / 2} {vdd} {tclk_on + 204 * tclk + tclk / 2 + tedge} 0 {tclk_on + 205 * tclk} 0
+ {tclk_on + 205 * tclk + tedge} {vdd} {tclk_on + 205 * tclk + tclk / 2} {vdd} {tclk_on + 205 * tclk + tclk / 2 + tedge} 0 {tclk_on + 206 * tclk} 0
+ {tclk_on + 206 * tclk + tedge} {vdd} {tclk_on + 206 * tclk + tclk / 2} {vdd} {tclk_on + 206 * tclk + tclk / 2 + tedge} 0 {tclk_on + 207 * tclk} 0
+ {tclk_on + 207 * tclk + tedge} {vdd} {tclk_on + 207 * tclk + tclk / 2} {vdd} {tclk_on + 207 * tclk + tclk / 2 + tedge} 0 {tclk_on + 208 * tclk} 0
+ {tclk_on + 208 * tclk + tedge} {vdd} {tclk_on + 208 * tclk + tclk / 2} {vdd} {tclk_on + 208 * tclk + tclk / 2 + tedge} 0 {tclk_on + 209 * tclk} 0
+ {tclk_on + 209 * tclk + tedge} {vdd} {tclk_on + 209 * tclk + tclk / 2} {vdd} {tclk_on + 209 * tclk + tclk / 2 + tedge} 0 {tclk_on + 210 * tclk} 0
+ {tclk_on + 210 * tclk + tedge} {vdd} {tclk_on + 210 * tclk + tclk / 2} {vdd} {tclk_on + 210 * tclk + tclk / 2 + tedge} 0 {tclk_on + 211 * tclk} 0
+ {tclk_on + 211 * tclk + tedge} {vdd} {tclk_on + 211 * tclk + tclk / 2} {vdd} {tclk_on + 211 * tclk + tclk / 2 + tedge} 0 {tclk_on + 212 * tclk} 0
+ {tclk_on + 212 * tclk + tedge} {vdd} {tclk_on + 212 * tclk + tclk / 2} {vdd} {tclk_on + 212 * tclk + tclk / 2 + tedge} 0 {tclk_on + 213 * tclk} 0
+ {tclk_on + 213 * tclk + tedge} {vdd} {tclk_on + 213 * tclk + tclk / 2} {vdd} {tclk_on + 213 * tclk + tclk / 2 + tedge} 0 {tclk_on + 214 * tclk} 0
+ {tclk_on + 214 * tclk + tedge} {vdd} {tclk_on + 214 * tclk + tclk / 2} {vdd} {tclk_on + 214 * tclk + tclk / 2 + tedge} 0 {tclk_on + 215 * tclk} 0
+ {tclk_on + 215 * tclk + tedge} {vdd} {tclk_on + 215 * tclk + tclk / 2} {vdd} {tclk_on + 215 * tclk + tclk / 2 + tedge} 0 {tclk_on + 216 * tclk} 0
+ {tclk_on + 216 * tclk + tedge} {vdd} {tclk_on + 216 * tclk + tclk / 2} {vdd} {tclk_on + 216 * tclk + tclk / 2 + tedge} 0 {tclk_on + 217 * tclk} 0
+ {tclk_on + 217 * tclk + tedge} {vdd} {tclk_on + 217 * tclk + tclk / 2} {vdd} {tclk_on + 217 * tclk + tclk / 2 + tedge} 0 {tclk_on + 218 * tclk} 0
+ {tclk_on + 218 * tclk + tedge} {vdd} {tclk_on + 218 * tclk + tclk / 2} {vdd} {tclk_on + 218 * tclk + tclk / 2 + tedge} 0 {tclk_on + 219 * tclk} 0
+ {tclk_on + 219 * tclk + tedge} {vdd} {tclk_on + 219 * tclk + tclk / 2} {vdd} {tclk_on + 219 * tclk + tclk / 2 + tedge} 0 {tclk_on + 220 * tclk} 0
+ {tclk_on + 220 * tclk + tedge} {vdd} {tclk_on + 220 * tclk + tclk / 2} {vdd} {tclk_on + 220 * tclk + tclk / 2 + tedge} 0 {tclk_on + 221 * tclk} 0
+ {tclk_on + 221 * tclk + tedge} {vdd} {tclk_on + 221 * tclk + tclk / 2} {vdd} {tclk_on + 221 * tclk + tclk / 2 + tedge} 0 {tclk_on + 222 * tclk} 0
+ {tclk_on + 222 * tclk + tedge} {vdd} {tclk_on + 222 * tclk + tclk / 2} {vdd} {tclk_on + 222 * tclk + tclk / 2 + tedge} 0 {tclk_on + 223 * tclk} 0
+ {tclk_on + 223 * tclk + tedge} {vdd} {tclk_on + 223 * tclk + tclk / 2} {vdd} {tclk_on + 223 * tclk + tclk / 2 + tedge} 0 {tclk_on + 224 * tclk} 0
+ {tclk_on + 224 * tclk + tedge} {vdd} {tclk_on + 224 * tclk + tclk / 2} {vdd} {tclk_on + 224 * tclk + tclk / 2 + tedge} 0 {tclk_on + 225 * tclk} 0
+ {tclk_on + 225 * tclk + tedge} {vdd} {tclk_on + 225 * tclk + tclk / 2} {vdd} {tclk_on + 225 * tclk + tclk / 2 + tedge} 0 {tclk_on + 226 * tclk} 0
+ {tclk_on + 226 * tclk + tedge} {vdd} {tclk_on + 226 * tclk + tclk / 2} {vdd} {tclk_on + 226 * tclk + tclk / 2 + tedge} 0 {tclk_on + 227 * tclk} 0
+ {tclk_on + 227 * tclk + tedge} {vdd} {tclk_on + 227 * tclk + tclk / 2} {vdd} {tclk_on + 227 * tclk + tclk / 2 + tedge} 0 {tclk_on + 228 * tclk} 0
+ {tclk_on + 228 * tclk + tedge} {vdd} {tclk_on + 228 * tclk + tclk / 2} {vdd} {tclk_on + 228 * tclk + tclk / 2 + tedge} 0 {tclk_on + 229 * tclk} 0
+ {tclk_on + 229 * tclk + tedge} {vdd} {tclk_on + 229 * tclk + tclk / 2} {vdd} {tclk_on + 229 * tclk + tclk / 2 + tedge} 0 {tclk_on + 230 * tclk} 0
+ {tclk_on + 230 * tclk + tedge} {vdd} {tclk_on + 230 * tclk + tclk / 2} {vdd} {tclk_on + 230 * tclk + tclk / 2 + tedge} 0 {tclk_on + 231 * tclk} 0
+ {tclk_on + 231 * tclk + tedge} {vdd} {tclk_on + 231 * tclk + tclk / 2} {vdd} {tclk_on + 231 * tclk + tclk / 2 + tedge} 0 {tclk_on + 232 * tclk} 0
+ {tclk_on + 232 * tclk + tedge} {vdd} {tclk_on + 232 * tclk + tclk / 2} {vdd} {tclk_on + 232 * tclk + tclk / 2 + tedge} 0 {tclk_on + 233 * tclk} 0
+ {tclk_on + 233 * tclk + tedge} {vdd} {tclk_on + 233 * tclk + tclk / 2} {vdd} {tclk_on + 233 * tclk + tclk / 2 + tedge} 0 {tclk_on + 234 * tclk} 0
+ {tclk_on + 234 * tclk + tedge} {vdd} {tclk_on + 234 * tclk + tclk / 2} {vdd} {tclk_on + 234 * tclk + tclk / 2 + tedge} 0 {tclk_on + 235 * tclk} 0
+ {tclk_on + 235 * tclk + tedge} {vdd} {tclk_on + 235 * tclk + tclk / 2} {vdd} {tclk_on + 235 * tclk + tclk / 2 + tedge} 0 {tclk_on + 236 * tclk} 0
+ {tclk_on + 236 * tclk + tedge} {vdd} {tclk_on + 236 * tclk + tclk / 2} {vdd} {tclk_on + 236 * tclk + tclk / 2 + tedge} 0 {tclk_on + 237 * tclk} 0
+ {tclk_on + 237 * tclk + tedge} {vdd} {tclk_on + 237 * tclk + tclk / 2} {vdd} {tclk_on + 237 * tclk + tclk / 2 + tedge} 0 {tclk_on + 238 * tclk} 0
+ {tclk_on + 238 * tclk + tedge} {vdd} {tclk_on + 238 * tclk + tclk / 2} {vdd} {tclk_on + 238 * tclk + tclk / 2 + tedge} 0 {tclk_on + 239 * tclk} 0
+ {tclk_on + 239 * tclk + tedge} {vdd} {tclk_on + 239 * tclk + tclk / 2} {vdd} {tclk_on + 239 * tclk + tclk / 2 + tedge} 0 {tclk_on + 240 * tclk} 0
+ {tclk_on + 240 * tclk + tedge} {vdd} {tclk_on + 240 * tclk + tclk / 2} {vdd} {tclk_on + 240 * tclk + tclk / 2 + tedge} 0 {tclk_on + 241 * tclk} 0
+ {tclk_on + 241 * tclk + tedge} {vdd} {tclk_on + 241 * tclk + tclk / 2} {vdd} {tclk_on + 241 * tclk + tclk / 2 + tedge} 0 {tclk_on + 242 * tclk} 0
+ {tclk_on + 242 * tclk + tedge} {vdd} {tclk_on + 242 * tclk + tclk / 2} {vdd} {tclk_on + 242 * tclk + tclk / 2 + tedge} 0 {tclk_on + 243 * tclk} 0
+ {tclk_on + 243 * tclk + tedge} {vdd} {tclk_on + 243 * tclk + tclk / 2} {vdd} {tclk_on + 243 * tclk + tclk / 2 + tedge} 0 {tclk_on + 244 * tclk} 0
+ {tclk_on + 244 * tclk + tedge} {vdd} {tclk_on + 244 * tclk + tclk / 2} {vdd} {tclk_on + 244 * tclk + tclk / 2 + tedge} 0 {tclk_on + 245 * tclk} 0
+ {tclk_on + 245 * tclk + tedge} {vdd} {tclk_on + 245 * tclk + tclk / 2} {vdd} {tclk_on + 245 * tclk + tclk / 2 + tedge} 0 {tclk_on + 246 * tclk} 0
+ {tclk_on + 246 * tclk + tedge} {vdd} {tclk_on + 246 * tclk + tclk / 2} {vdd} {tclk_on + 246 * tclk + tclk / 2 + tedge} 0 {tclk_on + 247 * tclk} 0
+ {tclk_on + 247 * tclk + tedge} {vdd} {tclk_on + 247 * tclk + tclk / 2} {vdd} {tclk_on + 247 * tclk + tclk / 2 + tedge} 0 {tclk_on + 248 * tclk} 0
+ {tclk_on + 248 * tclk + tedge} {vdd} {tclk_on + 248 * tclk + tclk / 2} {vdd} {tclk_on + 248 * tclk + tclk / 2 + tedge} 0 {tclk_on + 249 * tclk} 0
+ {tclk_on + 249 * tclk + tedge} {vdd} {tclk_on + 249 * tclk + tclk / 2} {vdd} {tclk_on + 249 * tclk + tclk / 2 + tedge} 0 {tclk_on + 250 * tclk} 0
+ {tclk_on + 250 * tclk + tedge} {vdd} {tclk_on + 250 * tclk + tclk / 2} {vdd} {tclk_on + 250 * tclk + tclk / 2 + tedge} 0 {tclk_on + 251 * tclk} 0
+ {tclk_on + 251 * tclk + tedge} {vdd} {tclk_on + 251 * tclk + tclk / 2} {vdd} {tclk_on + 251 * tclk + tclk / 2 + tedge} 0 {tclk_on + 252 * tclk} 0
+ {tclk_on + 252 * tclk + tedge} {vdd} {tclk_on + 252 * tclk + tclk / 2} {vdd} {tclk_on + 252 * tclk + tclk / 2 + tedge} 0 {tclk_on + 253 * tclk} 0
+ {tclk_on + 253 * tclk + tedge} {vdd} {tclk_on + 253 * tclk + tclk / 2} {vdd} {tclk_on + 253 * tclk + tclk / 2 + tedge} 0 {tclk_on + 254 * tclk} 0
+ {tclk_on + 254 * tclk + tedge} {vdd} {tclk_on + 254 * tclk + tclk / 2} {vdd} {tclk_on + 254 * tclk + tclk / 2 + tedge} 0 {tclk_on + 255 * tclk} 0
+ {tclk_on + 255 * tclk + tedge} {vdd} {tclk_on + 255 * tclk + tclk / 2} {vdd} {tclk_on + 255 * tclk + tclk / 2 + tedge} 0 {tclk_on + 256 * tclk} 0
+ {tclk_on + 256 * tclk + tedge} {vdd} {tclk_on + 256 * tclk + tclk / 2} {vdd} {tclk_on + 256 * tclk + tclk / 2 + tedge} 0 {tclk_on + 257 * tclk} 0
+ {tclk_on + 257 * tclk + tedge} {vdd} {tclk_on + 257 * tclk + tclk / 2} {vdd} {tclk_on + 257 * tclk + tclk / 2 + tedge} 0 {tclk_on + 258 * tclk} 0
+ {tclk_on + 258 * tclk + tedge} {vdd} {tclk_on + 258 * tclk + tclk / 2} {vdd} {tclk_on + 258 * tclk + tclk / 2 + tedge} 0 {tclk_on + 259 * tclk} 0
+ {tclk_on + 259 * tclk + tedge} {vdd} {tclk_on + 259 * tclk + tclk / 2} {vdd} {tclk_on + 259 * tclk + tclk / 2 + tedge} 0 {tclk_on + 260 * tclk} 0
+ {tclk_on + 260 * tclk + tedge} {vdd} {tclk_on + 260 * tclk + tclk / 2} {vdd} {tclk_on + 260 * tclk + tclk / 2 + tedge} 0 {tclk_on + 261 * tclk} 0
+ {tclk_on + 261 * tclk + tedge} {vdd} {tclk_on + 261 * tclk + tclk / 2} {vdd} {tclk_on + 261 * tclk + tclk / 2 + tedge} 0 {tclk_on + 262 * tclk} 0
+ {tclk_on + 262 * tclk + tedge} {vdd} {tclk_on + 262 * tclk + tclk / 2} {vdd} {tclk_on + 262 * tclk + tclk / 2 + tedge} 0 {tclk_on + 263 * tclk} 0
+ {tclk_on + 263 * tclk + tedge} {vdd} {tclk_on + 263 * tclk + tclk / 2} {vdd} {tclk_on + 263 * tclk + tclk / 2 + tedge} 0 {tclk_on + 264 * tclk} 0
+ {tclk_on + 264 * tclk + tedge} {vdd} {tclk_on + 264 * tclk + tclk / 2} {vdd} {tclk_on + 264 * tclk + tclk / 2 + tedge} 0 {tclk_on + 265 * tclk} 0
+ {tclk_on + 265 * tclk + tedge} {vdd} {tclk_on + 265 * tclk + tclk / 2} {vdd} {tclk_on + 265 * tclk + tclk / 2 + tedge} 0 {tclk_on + 266 * tclk} 0
+ {tclk_on + 266 * tclk + tedge} {vdd} {tclk_on + 266 * tclk + tclk / 2} {vdd} {tclk_on + 266 * tclk + tclk / 2 + tedge} 0 {tclk_on + 267 * tclk} 0
+ {tclk_on + 267 * tclk + tedge} {vdd} {tclk_on + 267 * tclk + tclk / 2} {vdd} {tclk_on + 267 * tclk + tclk / 2 + tedge} 0 {tclk_on + 268 * tclk} 0
+ {tclk_on + 268 * tclk + tedge} {vdd} {tclk_on + 268 * tclk + tclk / 2} {vdd} {tclk_on + 268 * tclk + tclk / 2 + tedge} 0 {tclk_on + 269 * tclk} 0
+ {tclk_on + 269 * tclk + tedge} {vdd} {tclk_on + 269 * tclk + tclk / 2} {vdd} {tclk_on + 269 * tclk + tclk / 2 + tedge} 0 {tclk_on + 270 * tclk} 0
+ {tclk_on + 270 * tclk + tedge} {vdd} {tclk_on + 270 * tclk + tclk / 2} {vdd} {tclk_on + 270 * tclk + tclk / 2 + tedge} 0 {tclk_on + 271 * tclk} 0
+ {tclk_on + 271 * tclk + tedge} {vdd} {tclk_on + 271 * tclk + tclk / 2} {vdd} {tclk_on + 271 * tclk + tclk / 2 + tedge} 0 {tclk_on + 272 * tclk} 0
+ {tclk_on + 272 * tclk + tedge} {vdd} {tclk_on + 272 * tclk + tclk / 2} {vdd} {tclk_on + 272 * tclk + tclk / 2 + tedge} 0 {tclk_on + 273 * tclk} 0
+ {tclk_on + 273 * tclk + tedge} {vdd} {tclk_on + 273 * tclk + tclk / 2} {vdd} {tclk_on + 273 * tclk + tclk / 2 + tedge} 0 {tclk_on + 274 * tclk} 0
+ {tclk_on + 274 * tclk + tedge} {vdd} {tclk_on + 274 * tclk + tclk / 2} {vdd} {tclk_on + 274 * tclk + tclk / 2 + tedge} 0 {tclk_on + 275 * tclk} 0
+ {tclk_on + 275 * tclk + tedge} {vdd} {tclk_on + 275 * tclk + tclk / 2} {vdd} {tclk_on + 275 * tclk + tclk / 2 + tedge} 0 {tclk_on + 276 * tclk} 0
+ {tclk_on + 276 * tclk + tedge} {vdd} {tclk_on + 276 * tclk + tclk / 2} {vdd} {tclk_on + 276 * tclk + tclk / 2 + tedge} 0 {tclk_on + 277 * tclk} 0
+ {tclk_on + 277 * tclk + tedge} {vdd} {tclk_on + 277 * tclk + tclk / 2} {vdd} {tclk_on + 277 * tclk + tclk / 2 + tedge} 0 {tclk_on + 278 * tclk} 0
+ {tclk_on + 278 * tclk + tedge} {vdd} {tclk_on + 278 * tclk + tclk / 2} {vdd} {tclk_on + 278 * tclk + tclk / 2 + tedge} 0 {tclk_on + 279 * tclk} 0
+ {tclk_on + 279 * tclk + tedge} {vdd} {tclk_on + 279 * tclk + tclk / 2} {vdd} {tclk_on + 279 * tclk + tclk / 2 + tedge} 0 {tclk_on + 280 * tclk} 0
+ {tclk_on + 280 * tclk + tedge} {vdd} {tclk_on + 280 * tclk + tclk / 2} {vdd} {tclk_on + 280 * tclk + tclk / 2 + tedge} 0 {tclk_on + 281 * tclk} 0
+ {tclk_on + 281 * tclk + tedge} {vdd} {tclk_on + 281 * tclk + tclk / 2} {vdd} {tclk_on + 281 * tclk + tclk / 2 + tedge} 0 {tclk_on + 282 * tclk} 0
+ {tclk_on + 282 * tclk + tedge} {vdd} {tclk_on + 282 * tclk + tclk / 2} {vdd} {tclk_on + 282 * tclk + tclk / 2 + tedge} 0 {tclk_on + 283 * tclk} 0
+ {tclk_on + 283 * tclk + tedge} {vdd} {tclk_on + 283 * tclk + tclk / 2} {vdd} {tclk_on + 283 * tclk + tclk / 2 + tedge} 0 {tclk_on + 284 * tclk} 0
+ {tclk_on + 284 * tclk + tedge} {vdd} {tclk_on + 284 * tclk + tclk / 2} {vdd} {tclk_on + 284 * tclk + tclk / 2 + tedge} 0 {tclk_on + 285 * tclk} 0
+ {tclk_on + 285 * tclk + tedge} {vdd} {tclk_on + 285 * tclk + tclk / 2} {vdd} {tclk_on + 285 * tclk + tclk / 2 + tedge} 0 {tclk_on + 286 * tclk} 0
+ {tclk_on + 286 * tclk + tedge} {vdd} {tclk_on + 286 * tclk + tclk / 2} {vdd} {tclk_on + 286 * tclk + tclk / 2 + tedge} 0 {tclk_on + 287 * tclk} 0
+ {tclk_on + 287 * tclk + tedge} {vdd} {tclk_on + 287 * tclk + tclk / 2} {vdd} {tclk_on + 287 * tclk + tclk / 2 + tedge} 0 {tclk_on + 288 * tclk} 0
+ {tclk_on + 288 * tclk + tedge} {vdd} {tclk_on + 288 * tclk + tclk / 2} {vdd} {tclk_on + 288 * tclk + tclk / 2 + tedge} 0 {tclk_on + 289 * tclk} 0
+ {tclk_on + 289 * tclk + tedge} {vdd} {tclk_on + 289 * tclk + tclk / 2} {vdd} {tclk_on + 289 * tclk + tclk / 2 + tedge} 0 {tclk_on + 290 * tclk} 0
+ {tclk_on + 290 * tclk + tedge} {vdd} {tclk_on + 290 * tclk + tclk / 2} {vdd} {tclk_on + 290 * tclk + tclk / 2 + tedge} 0 {tclk_on + 291 * tclk} 0
+ {tclk_on + 291 * tclk + tedge} {vdd} {tclk_on + 291 * tclk + tclk / 2} {vdd} {tclk_on + 291 * tclk + tclk / 2 + tedge} 0 {tclk_on + 292 * tclk} 0
+ {tclk_on + 292 * tclk + tedge} {vdd} {tclk_on + 292 * tclk + tclk / 2} {vdd} {tclk_on + 292 * tclk + tclk / 2 + tedge} 0 {tclk_on + 293 * tclk} 0
+ {tclk_on + 293 * tclk + tedge} {vdd} {tclk_on + 293 * tclk + tclk / 2} {vdd} {tclk_on + 293 * tclk + tclk / 2 + tedge} 0 {tclk_on + 294 * tclk} 0
+ {tclk_on + 294 * tclk + tedge} {vdd} {tclk_on + 294 * tclk + tclk / 2} {vdd} {tclk_on + 294 * tclk + tclk / 2 + tedge} 0 {tclk_on + 295 * tclk} 0
+ {tclk_on + 295 * tclk + tedge} {vdd} {tclk_on + 295 * tclk + tclk / 2} {vdd} {tclk_on + 295 * tclk + tclk / 2 + tedge} 0 {tclk_on + 296 * tclk} 0
+ {tclk_on + 296 * tclk + tedge} {vdd} {tclk_on + 296 * tclk + tclk / 2} {vdd} {tclk_on + 296 * tclk + tclk / 2 + tedge} 0 {tclk_on + 297 * tclk} 0
+ {tclk_on + 297 * tclk + tedge} {vdd} {tclk_on + 297 * tclk + tclk / 2} {vdd} {tclk_on + 297 * tclk + tclk / 2 + tedge} 0 {tclk_on + 298 * tclk} 0
+ {tclk_on + 298 * tclk + tedge} {vdd} {tclk_on + 298 * tclk + tclk / 2} {vdd} {tclk_on + 298 * tclk + tclk / 2 + tedge} 0 {tclk_on + 299 * tclk} 0
+ {tclk_on + 299 * tclk + tedge} {vdd} {tclk_on + 299 * tclk + tclk / 2} {vdd} {tclk_on + 299 * tclk + tclk / 2 + tedge} 0 {tclk_on + 300 * tclk} 0
+ {tclk_on + 300 * tclk + tedge} {vdd} {tclk_on + 300 * tclk + tclk / 2} {vdd} {tclk_on + 300 * tclk + tclk / 2 + tedge} 0 {tclk_on + 301 * tclk} 0
+ {tclk_on + 301 * tclk + tedge} {vdd} {tclk_on + 301 * tclk + tclk / 2} {vdd} {tclk_on + 301 * tclk + tclk / 2 + tedge} 0 {tclk_on + 302 * tclk} 0
+ {tclk_on + 302 * tclk + tedge} {vdd} {tclk_on + 302 * tclk + tclk / 2} {vdd} {tclk_on + 302 * tclk + tclk / 2 + tedge} 0 {tclk_on + 303 * tclk} 0
+ {tclk_on + 303 * tclk + tedge} {vdd} {tclk_on + 303 * tclk + tclk / 2} {vdd} {tclk_on + 303 * tclk + tclk / 2 + tedge} 0 {tclk_on + 304 * tclk} 0
+ {tclk_on + 304 * tclk + tedge} {vdd} {tclk_on + 304 * tclk + tclk / 2} {vdd} {tclk_on + 304 * tclk + tclk / 2 + tedge} 0 {tclk_on + 305 * tclk} 0
+ {tclk_on + 305 * tclk + tedge} {vdd} {tclk_on + 305 * tclk + tclk / 2} {vdd} {tclk_on + 305 * tclk + tclk / 2 + tedge} 0 {tclk_on + 306 * tclk} 0
+ {tclk_on + 306 * tclk + tedge} {vdd} {tclk_on + 306 * tclk + tclk / 2} {vdd} {tclk_on + 306 * tclk + tclk / 2 + tedge} 0 {tclk_on + 307 * tclk} 0
+ {tclk_on + 307 * tclk + tedge} {vdd} {tclk_on + 307 * tclk + tclk / 2} {vdd} {tclk_on + 307 * tclk + tclk / 2 + tedge} 0 {tclk_on + 308 * tclk} 0
+ {tclk_on + 308 * tclk + tedge} {vdd} {tclk_on + 308 * tclk + tclk / 2} {vdd} {tclk_on + 308 * tclk + tclk / 2 + tedge} 0 {tclk_on + 309 * tclk} 0
+ {tclk_on + 309 * tclk + tedge} {vdd} {tclk_on + 309 * tclk + tclk / 2} {vdd} {tclk_on + 309 * tclk + tclk / 2 + tedge} 0 {tclk_on + 310 * tclk} 0
+ {tclk_on + 310 * tclk + tedge} {vdd} {tclk_on + 310 * tclk + tclk / 2} {vdd} {tclk_on + 310 * tclk + tclk / 2 + tedge} 0 {tclk_on + 311 * tclk} 0
+ {tclk_on + 311 * tclk + tedge} {vdd} {tclk_on + 311 * tclk + tclk / 2} {vdd} {tclk_on + 311 * tclk + tclk / 2 + tedge} 0 {tclk_on + 312 * tclk} 0
+ {tclk_on + 312 * tclk + tedge} {vdd} {tclk_on + 312 * tclk + tclk / 2} {vdd} {tclk_on + 312 * tclk + tclk / 2 + tedge} 0 {tclk_on + 313 * tclk} 0
+ {tclk_on + 313 * tclk + tedge} {vdd} {tclk_on + 313 * tclk + tclk / 2} {vdd} {tclk_on + 313 * tclk + tclk / 2 + tedge} 0 {tclk_on + 314 * tclk} 0
+ {tclk_on + 314 * tclk + tedge} {vdd} {tclk_on + 314 * tclk + tclk / 2} {vdd} {tclk_on + 314 * tclk + tclk / 2 + tedge} 0 {tclk_on + 315 * tclk} 0
+ {tclk_on + 315 * tclk + tedge} {vdd} {tclk_on + 315 * tclk + tclk / 2} {vdd} {tclk_on + 315 * tclk + tclk / 2 + tedge} 0 {tclk_on + 316 * tclk} 0
+ {tclk_on + 316 * tclk + tedge} {vdd} {tclk_on + 316 * tclk + tclk / 2} {vdd} {tclk_on + 316 * tclk + tclk / 2 + tedge} 0 {tclk_on + 317 * tclk} 0
+ {tclk_on + 317 * tclk + tedge} {vdd} {tclk_on + 317 * tclk + tclk / 2} {vdd} {tclk_on + 317 * tclk + tclk / 2 + tedge} 0 {tclk_on + 318 * tclk} 0
+ {tclk_on + 318 * tclk + tedge} {vdd} {tclk_on + 318 * tclk + tclk / 2} {vdd} {tclk_on + 318 * tclk + tclk / 2 + tedge} 0 {tclk_on + 319 * tclk} 0
+ {tclk_on + 319 * tclk + tedge} {vdd} {tclk_on + 319 * tclk + tclk / 2} {vdd} {tclk_on + 319 * tclk + tclk / 2 + tedge} 0)
rclk clk_source clk 200
