Design review
=============

The plan was reviewed before any circuit was designed, by hand calculation on concrete cases at the worst
corner. The table keeps each finding that held, its fix and the run that covers it. The later cases (S1 to
S3) come from a second reading of the plan and were checked against the first transistor-level circuits.
C1 to C6 come from a reading of the first transistor-level column, its benches and records, checked by hand
and with single-block runs. D3 and D4 come from a reading of the signed-off column against the plan for
standby, with its offset table, its energy split by block and the CPU time of its CI run. The other D cases
belong to standby and the drawn blocks and enter this table with the work that covers them. E1 to E4 come
from a reading of a plan to gate the activations with a read window, and of reading the model's agreement
and both ranges of the trim from shared runs, with one case measured on the whole column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The clamp amplifier's VGS falls about 1.1 mV/K, so the bitline sits near 0.43 V at -40 C and 0.23 V
       at 125 C. With process spread and an amplifier bias that scaled with the range, the first window
       (0.25 to 0.41 V) was missed at both ends, taking either the reference clamp or a cell stack out of
       saturation.
     - serious
     - Integrator of 8 pF (20 mV a count) and vth of 0.70 V, so the cold ceiling is 0.56 V. Floor of
       0.20 V from the stack's own need. Amplifier bias equal in both ranges. Steering switches drop
       under 5 mV.
     - bitline bench at all five corners (doc/design_notes.md), bitline_regulation row, integrator
       extremes printed by the conv bench
   * - R2
     - With no active product the column mirror idles on leakage. The next single product needs the
       2 pF mirror gate to slew about 0.33 V on 1 uA and reads 0 instead of 2. A zero after sixteen
       reads 1 from the decaying diode current.
     - serious
     - An always-on keep-alive stack on the column bitline, its charge removed during integration by a
       matched cancel stack. Reset phase of 6 clocks.
     - conv bench, sums in the order 1 (first after power-up and the write), 16, 0, 15, 8, code_error row
   * - R3
     - With the first strobe half a clock into de-integration the code is round(2kg), and the lowest trim
       that reads 32 leaves g at -1.0 % mean with a 3-sigma edge of -1.96 %, failing about 40 % of
       20-sample seeds.
     - serious
     - First strobe one full clock into de-integration, so the code is floor(2kg) and trim centres g
       above 1.000.
     - conv bench codes, trim bench and gain_error_trimmed row
   * - R4
     - A NAND latch after the PMOS-input StrongARM is forced to 1 on both outputs about 0.2 ns after the
       comparator's reset, just when the sequencer samples. Eight products read 34 or 0.
     - serious
     - NOR set-reset latch, which holds through the reset. The sequencer samples the latch on the falling
       clock edge, half a clock after the strobe.
     - strongarm bench (latch held through the reset phase), conv and pattern benches
   * - R5
     - A design 3-sigma of 7.2 % leaves no room for a 20-sample estimate, which reads up to 1.26 times the
       true spread. At trim 0 the untrimmed mean is -8 % and the row fails outright.
     - serious
     - Design 3-sigma at most 6.3 %: cell mirror devices of 5 um² or more, mirror halves of 100 um² or
       more. The untrimmed row is measured at the trim chosen at typical.
     - gain bench, 20 fixed-seed samples, gain_error_untrimmed row
   * - R6
     - Binary trim legs of a 1.1 um² unit give a 7 to 8 step between -0.4 % and 2.6 %.
     - moderate
     - Thermometer legs of 4 units for the two upper trim bits.
     - mirror bench prints the smallest and largest step
   * - R7
     - A loop bandwidth of 0.7 of the clamp's second pole gives 53 degrees at 125 C before extraction adds
       bitline capacitance.
     - moderate
     - Bandwidth at most half of the second pole.
     - clamp_loop bench, clamp_phase_margin row
   * - R8
     - Whole-column decks at five corners and two ranges come to about 290 CPU-minutes.
     - moderate
     - Decks start from a settled operating point and save only the nodes they print. CPU time is
       recorded.
     - CPU times in doc/design_notes.md
   * - S1
     - The clamp's phase margin is asked for on the extracted layout, yet the drawn core was to carry only
       the bitline row, which is a DC figure. A drawn bitline of 160 fF halves the second pole and leaves
       about 52 degrees with every row passing. The loop could only be broken at an internal net.
     - serious
     - The column clamp's amplifier output (col_amp) and cascode gate (col_cg) are separate pins of
       column_core, joined at the top level, so the loop can be broken on the drawn core. The core's own
       configuration will carry a phase-margin row next to its bitline row.
     - clamp_loop bench (breaks the loop at that join); the core's configuration is pending until the
       core is drawn
   * - S2
     - One trim setting serves both ranges, but threshold mismatch turns into gain error through gm/I,
       which changes with the range. Trimmed in one range, the other reads about 2.7 % at 3 sigma. A
       bench that trims afresh in each range hides it.
     - serious
     - Trim is found in the fast range and the same setting is applied to the same mismatch sample in
       the low-power range. The gain bench prints the shift between ranges for each sample.
     - gain bench (range_shift_pct): over its 20 samples at typical the shift has a standard deviation of
       0.33 % and reaches 0.71 % (schematic, `signoff run` at e2b3e88); the trim bench finds the setting in
       the fast range and applies it to the same sample in the low-power range (gain_error_trimmed row)
   * - S3
     - With floor(2kg) and g between 1.000 and 1.011, one product clears its strobe by 0.44 mV, far below
       the comparator's 5 mV offset. A small negative offset makes sums 1 to 9 read one count low.
     - serious
     - The cancel stack is steered into the integrator for 14 of the 16 integration clocks, which adds a
       quarter count to every sum. Zero keeps 0.75 count of margin and the trimmed g centres near 1.00.
       Since C1 the cancel runs for 12 clocks, a half count.
     - sequencer timing (can_en), conv bench codes
   * - C1
     - The conversion's offset b wandered over the corners: 0.56 count at tt_27C_1v80 fast, 0.60 at
       sf_n40C_1v62 fast and -0.05 at fs_125C_1v62 low power, read from vint at the end of integration.
       The comparator's lag on the falling ramp added up to 0.4 count when cold. Longer sequences read
       one count low on every sum at the hot low-power corner and one high on some sums cold.
     - serious
     - The column, reference and cancel nodes are precharged to vth before they join vint, so the dump
       levels no longer add charge. The mirror's trim-gate switches are long, so they no longer leak
       into the mirror input when hot and starve the keep-alive. Every main mirror unit is its own
       instance, like the trim legs. The cancel stack runs for 12 of the 16 integration clocks. The
       comparator's lag no longer follows the corner (C5).
     - offset table in doc/design_notes.md (Offset and gain over the corners); conv and pattern codes
       at every corner in both ranges, code_error and function_corners rows
   * - C2
     - The trimmed ratio lies between (1 - b/32)/kappa and 1.1 % above it, with kappa the share of the DC
       current ratio that the conversion keeps (0.985). Moving b by half a count or kappa by 1 % moves
       the trimmed row by 1.6 % or 1 %.
     - serious
     - b and kappa at typical are chosen together so that (1 - b/32)/kappa lies between 0.990 and 1.000,
       and both are recorded. The trim is found in the fast range and applied in both.
     - offset table (b and kappa at typical); trim bench and gain_error_trimmed row, and the model's b
       and kappa at typical in doc/design_notes.md (Model and trim)
   * - C3
     - The ss corner runs with the MIM high. Slow cold transistors with a low MIM make a count of
       22.3 mV and lift the integrator top to about 1.44 V, where the mirror ratio falls 1.1 to 1.7 %.
     - moderate
     - The crossings are run: ss with res and cap low, ff with them high, ss cold at 1.62 V and ff hot
       at 1.62 V.
     - crossing table in doc/design_notes.md, `make crossings`
   * - C4
     - With zero products only the keep-alive stack flows, the cascode's gm halves and the clamp keeps
       58.1 degrees at ff_125C_1v98 low power before the drawn bitline adds its capacitance.
     - moderate
     - The clamp holds 55 degrees at zero products on the extracted core.
     - clamp_loop bench prints pm0_deg, row clamp_phase_margin_zero (our own), extracted core
   * - C5
     - The comparator's preamplifier current came from a PMOS with its gate on vss, 5.8 to 12.5 uA over
       the corners and a third of the low-power supply current.
     - moderate
     - The preamplifier runs from one vbp unit of 0.5 uA mirrored to a 6 uA tail, with poly loads, so
       its current and time constant no longer follow supply and process. Only the latch is gated by
       deint_en, because switching the preamplifier pulled vint down by 0.4 count at each turn-on.
     - strongarm bench at the corners, row comparator_offset (our own), supply_current_low_power row
   * - C6
     - Threshold mismatch turns into gain error through gm/I, which goes as 1/T in weak inversion, so a
       sample trimmed at 27 C drifts by about +1.5 % cold and -1.3 % hot, while the drift row runs only
       the nominal sample.
     - moderate
     - The model carries the temperature dependence of the mismatch residual and reports the drift over
       the 20 samples.
     - mismatch_at in model/column.py, and the drift of the 20 trimmed samples in `make records`
       (doc/design_notes.md, Model and trim)
   * - D3
     - The fast range converted with an offset about 0.2 count above the low-power range (0.78 to 0.89
       against 0.57 to 0.62), from the comparator's steady lag on the four times steeper fast ramp. The
       trim, found in the fast range, then left the low-power full scale short: 16 products read 31 at
       sf_n40C_1v62, and the model's INL reached 0.76 count at the cold low-power corners.
     - serious
     - The comparator's preamplifier draws a sixth of its tail current in the low-power range and its
       loads grow five times, so its lag stays about the same in counts in both ranges. The cancel window
       ends on a falling edge after 12.5 clocks. b is now 0.63 to 0.77 count, within 0.05 count between the
       ranges, and every code reads exactly, full scale included. b passes 0.75 at ss_n40C_1v62 fast (0.77).
     - offset table in both ranges at every corner and the codes of the conv bench (doc/design_notes.md,
       Offset in both ranges), comparator_lag row, model_inl row, CI run at 6d3032a
   * - D4
     - CI needed about 308 CPU-minutes, 154 minutes on a 2-core machine against the 120 allowed, before the
       standby and mode benches were added.
     - serious
     - Whole-column decks with a largest step of an eighth of a clock and slots as long as their
       conversions, comparator searches with a 0.1 ns step and a static search alone for the mismatch
       samples, block decks without a second operating point or analysis. .ci/run prints the CPU time of
       the whole run, and the README keeps a budget a bench. CI now takes 216.7 CPU-minutes, still over the
       200. Two changes of locked rows that would take about 43 more are proposed to the lock's owner.
     - CPU table and the values before and after in doc/design_notes.md (Simulation time), CPU time
       printed by .ci/run in the CI run at 6d3032a
   * - E1
     - Activations that change during de-integration disturb the reference. A cell that turns off takes
       its mirror device out of saturation, which pulls charge from vb, and vb also biases the eight
       reference stacks. With all sixteen activations dropped four clocks into de-integration at
       tt_27C_1v80 in the fast range, vb dipped 24.5 mV and vint ended 7.0 mV (0.35 count) high. The port
       table allowed such a change.
     - serious
     - Sixteen kit latches in the sequencer hold act from the first integration clock until done. Their
       gate is one flip-flop, set by reset. act must be stable only from the clock before start until
       integration starts. A first CI run with them read 18 for 30 at ss_n40C_1v62 in the low-power
       range. The cause was ngspice stepping over a clock edge, and the benches' clock now gives every
       edge its time points (doc/design_notes.md, Clock edges crossed in one step).
     - activations_held_fast and activations_held_low_power rows (act_hold bench), RTL bench, CI run
       at f80bbba (README)
   * - E2
     - A write during a conversion flips a weight switch and disturbs vb in the same way, and during
       integration it also changes the product.
     - moderate
     - The datasheet's timing table allows a write only between done and the next start.
     - doc/datasheet.md, timing table
   * - E3
     - With the model's agreement read from the conv bench, a model part that fails would void the run,
       and with it the code, time and current rows of that corner. A low-power run also needs the
       fast-range blocks for its trim.
     - moderate
     - A trim search that finds no setting prints the INL at the end of the sweep nearest full scale (a
       miss of more than half a count) and trim_found = 0, and the transistor figures stand. A block deck
       that fails still fails the run, since a check that cannot run must not pass. A low-power run
       simulates the fast-range blocks itself.
     - tests/test_bench.py
   * - E4
     - A latch gate decoded from several phase bits can glitch at the handover from reset to integration,
       and a state left out of the reset list survives a reset. Every new port adds kit cells that every
       whole-column deck simulates.
     - moderate
     - The latches' gate is one flip-flop's output in the asynchronous reset list, the held outputs have
       no buffers, and their cost was measured (about 18 % of a whole-column run).
     - RTL bench with deliberate breaks of the gate, doc/design_notes.md (Activation latches)
   * - P1
     - Powered up with rst_int, settling, int_en, deint_en and done low, the sequencer never reaches idle
       and ignores every start.
     - moderate
     - The datasheet requires rst_n low after power-up until vdd is within its range.
     - doc/datasheet.md, pin table
