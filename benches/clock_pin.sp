* CLOCK PIN
* A repeating piecewise-linear source behind 200 Ohm, with 0.2 ns edges, rising first at tclk_on, which each
* deck sets. Each period of the list runs from a quarter of a clock before a rising edge to the next such
* point, so both edges lie inside a period. ngspice 45's pulse source starts each period with its rising
* edge, and where the division of the time by the period rounds down it sets no breakpoint at the edge's
* end; the next step then crossed the whole edge, and some of the sequencer's flip-flops missed that edge
* (doc/design_notes.md, Clock edges crossed in one step).
vclk clk_source 0 pwl(0 0 {tedge} {vdd} {tclk / 2} {vdd} {tclk / 2 + tedge} 0 {3 * tclk / 4} 0
+ {tclk} 0 {tclk + tedge} {vdd} {3 * tclk / 2} {vdd} {3 * tclk / 2 + tedge} 0 {7 * tclk / 4} 0
+ r={3 * tclk / 4} td={tclk_on})
rclk clk_source clk 200
