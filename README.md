# dabline-readout

A compute-in-memory column with a dual-slope read-out, as a SKY130 analog hard block. Sixteen 6T bit cells
hold binary weights. Each cell whose weight and activation are both 1 sinks one unit current from a shared
bitline, and the block returns a 6-bit code equal to twice the number of active products (full scale 32).
The range pin selects a fast range (50 MHz clock, 1 uA a cell) or a low-power range (12.5 MHz, 0.25 uA a
cell).

The bitline is held near 0.38 V by a regulated cascode, an NMOS cascode whose gate is driven by an
nfet_01v8_lvt common-source amplifier sensing the bitline. Every cell therefore sees the same drain voltage
however many cells conduct. A low-voltage PMOS cascode mirror copies the column current into an 8 pF MIM
integrator for 16 clocks. Eight reference stacks, biased like the cells, then remove charge until a
StrongARM comparator trips, so the absolute cell current cancels. A 4-bit trim adds mirror legs of about
1.1 % each.

```
iref -> replica_bias (range) -> vb -+-> 16 bit cells + keep-alive -> bl -> column clamp -> cascode_mirror (trim) -+
                                    +-> 8 reference stacks -> reference clamp ------------------------------------+-> integrator 8 pF
                                    +-> cancel stack -> cascode ----------------------------------------------------+   (reset to vth)
                               code[5:0], done <- sequencer <- strongarm (vint against vth) <-------------------------+
```

## Results

All figures below come from `bash .ci/run` on a clean clone of commit f80bbba with an empty HOME, which ran
`signoff run` on both configurations and ended SIGNOFF PASS on each. column_core is simulated from its drawn
layout, extracted with capacitance only by Magic, and every other block from its transistor schematic with
estimated wire loads. Each figure is the worst over the five corners (tt_27C_1v80, ss_n40C_1v62,
ff_125C_1v98, sf_n40C_1v62, fs_125C_1v62) and both ranges unless it says otherwise. The drawn core's own
configuration (signoff/column_core.toml) found no DRC error and an LVS match, and caught its planted fault.

| Figure | Specification | Result | Worst at |
|---|---|---|---|
| Bitline deviation from its 8-cell value, 1 to 16 cells (column) | at most 10 mV | 1.10 mV | fs_125C_1v62, fast |
| Bitline deviation, drawn core alone (column_core) | at most 10 mV | 1.10 mV | fs_125C_1v62, fast |
| Clamp loop phase margin, 1 to 16 cells | at least 55 deg | 70.0 deg | ff_125C_1v98, low power |
| Clamp loop phase margin, zero products (our own row) | at least 55 deg | 61.4 deg | ff_125C_1v98, low power |
| Code error at 0, 1, 8, 15 and 16 products (trim 7) | at most 1 count | 0 count | |
| Conversion time, full scale, fast | at most 1.2 us | 1.121 us | ss_n40C_1v62 |
| Conversion time, full scale, low power | at most 4.8 us | 4.481 us | ss_n40C_1v62 |
| Supply current at full activity, fast (typical) | at most 120 uA | 75.8 uA | tt_27C_1v80 |
| Supply current at full activity, low power (typical) | at most 35 uA | 21.4 uA | tt_27C_1v80 |
| Written pattern read as dot products, typical, both ranges | at most 1 count | 0 count | |
| Written pattern read as dot products, every corner, fast | at most 1 count | 0 count | |
| Gain error before trim, mean ± 3 sigma of 20 samples (typical) | within ±8 % | -4.9 % to +5.3 % | low power |
| Gain error after the model's trim, fast, mean ± 3 sigma of 20 samples (typical) | within ±2 % | -1.45 % to +1.30 % | |
| Gain error after the model's trim, low power, the same samples and settings | within ±2 % | -1.42 % to +1.34 % | |
| Model code against the transistors at 0, 8 and 16 products (conv bench) | at most 1 count | 0 count | |
| Bias loop phase margin | at least 55 deg | 80.1 deg | ff_125C_1v98, low power |
| Start-up, bias and bitline settled after a 1 us supply ramp | at most 10 us | 3.40 us | sf_n40C_1v62, low power |
| Comparator input offset, mean ± 3 sigma of 20 samples (our own row, both ranges) | within ±5 mV | -3.91 to +3.93 mV fast, -3.98 to +4.09 mV low power | tt_27C_1v80, low power |
| Comparator lag on the falling ramp (our own row) | at most 5 mV | 4.51 mV | fs_125C_1v62, low power |
| Sequencer RTL bench failures, reset unknowns (Icarus) | 0 | 0, 0 | |
| Sequencer routing violations (routed block) | 0 | 0 | |
| Sequencer setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | setup 2.79 ns, hold 0.22 ns | slow (setup), fast (hold) |
| vint late in de-integration, activations changed while the latches hold, against held (our own rows) | at most 0.05 count | 0.019 count fast, 0.0001 count low power | fs_125C_1v62, fast |
| Model INL over all 17 sums after trim (stretch, conv bench) | at most 0.5 count | 0.53 count, missed | ss_n40C_1v62, low power |
| Gain drift from -40 to 125 C at fixed trim (stretch) | within ±1 % | +0.36 % on the nominal devices, missed by trimmed parts with mismatch (worst sample +1.88 %, model) | fs_125C_1v62, low power |

Every code of the conv bench (sums 1, 16, 0, 15 and 8) and of the pattern bench (six sums of a written
pattern and its complement) is exact at every corner in both ranges, full scale included. Two earlier
failures of whole-column decks in the low-power range came from ngspice stepping over a clock edge of the
pulse source, not from the circuits (doc/design_notes.md, Clock edges crossed in one step). The decks now
drive the clock pin from a list that names every edge, and the readout fails any run in which one time step
crosses a clock edge. The conversion's offset b is 0.63 to 0.76 count, within 0.05 count between the ranges
at each corner (doc/design_notes.md, Offset table on the present comparator). Supply current is measured
over the full-scale conversion, sequencer and comparator included. The three planted faults (a cancel
window one clock long in the RTL, a small comparator input pair, and trim legs at twice their width) were
each caught by their row, the comparator's in both ranges. The model INL row is a stretch row and gates
nothing. It is missed only at ss_n40C_1v62 in the low-power range, where the trim that the model finds in
the fast range is one step below typical's. The comparator's offset meets the ±4 mV we aim for in the fast
range and misses it by 0.09 mV in the low-power range, after four recorded attempts (doc/design_notes.md,
Input offset in both ranges). doc/datasheet.md gives every figure with its minimum, typical and maximum.
`signoff/pending` lists what is still open.

Sixteen kit latches in the sequencer hold the activations from the first integration clock until done, so a
cell that changes during de-integration no longer takes charge from vb while the reference stacks are
integrated. The act_hold deck drops all sixteen activations four clocks into de-integration and raises them
from zero four clocks into integration, and compares vint late in de-integration with the same conversions
held steady (rows activations_held_fast and activations_held_low_power, 0.05 count at most). With the pins
wired straight to the cells, a scratch copy of the deck at a769942 (drawn core extracted, every other block
from its schematic) read 0.359 count for the drop at tt_27C_1v80 in the fast range (doc/design_notes.md,
Activation latches).

## Use

Each command below does the whole set-up on a fresh machine of this kind and then its job. The first runs a
typical conversion sequence (all-ones weights, sums 1, 16, 0, 15 and 8 in the fast range) and prints its codes,
conversion time and supply current. It runs the conv deck as the bench `conversion`, which no row reads, so
it prints the figures of the range it ran and judges no row of the other one. Its readout ends non-zero when a
code is more than one count off. The second runs the unit tests and the whole sign-off, as CI does.

```
bash scripts/setup.sh && make conv
bash scripts/setup.sh && make test
```

`scripts/setup.sh` installs the Debian packages that the project uses and checks that the machine's own tools
and the PDK are there. `make test` first draws the core (`make layout`, layout/column_core.tcl in Magic, which
writes build/column_core.gds) and synthesises the sequencer. `make conv CORNER=ss_n40C_1v62 FAST=0` picks
another corner and range. `make blocks` runs the benches of the
comparator, the synthesised sequencer, the mirror and the integrator alone. `make crossings` runs each
block's shortest bench at the corner crossings of process, temperature, supply and passives
(`crossings/cim_column_crossings.toml`), which CI leaves out. `make offset` runs the short benches that
split the conversion's offset into its parts. `make energy` runs the conv sequence with each block on its own
supply probe at one corner in both ranges and prints the energy of the full-scale conversion by block. `make datasheet` draws the plots of doc/datasheet.md and writes
its characteristics table (doc/datasheet_table.md) from the last `signoff run signoff/cim_column.toml`. `make flow`
places and routes the sequencer (see Sequencer flow).

## Run time

CI must finish on a 2-core machine within its 120 minutes, so the whole of `.ci/run` is held within 200
CPU-minutes, and we aim at 165 to keep 35 for the standby and mode decks. `.ci/run` ends by printing the CPU
time of the whole run, user and system time of every process that it waited for. CPU-minutes differ between
the machines that run CI for the same tree: 857b05b printed 214.1 on the faster kind and 471.4 on an older
8-core kind. Its conversion bench at tt_27C_1v80 in the low-power range (`signoff sim
signoff/cim_column.toml conversion`) took 338 s of CPU on the faster kind, 743 s on the older one and 501 s
on the machine of the last CI run below, so that machine is a third kind, and its figures are scaled to the
faster kind by 338/501.

On a clean clone of f80bbba with an empty HOME, `.ci/run` printed 310.9 CPU-minutes (58 minutes on 8 cores)
while three other simulations shared the machine for its first 35 minutes. A second run on a clean clone of
9f0cca5, which changes only documents, had the machine to itself and printed 295.2 (40 minutes), with every
figure as in the first. Scaled by 338/501 that is about 199 to 210 on the faster kind. 8a2566e printed 369.2
on the older kind, 167.7 scaled by 214.1/471.4, so the activation latches, their deck and the clock list
added about 31 to 42 CPU-minutes, and CI now sits at the 200 and about 35 over the 165 aimed at. On this
machine the conversion bench above took 601 s at f80bbba against 501 s at 857b05b, 20 % more a whole-column
run. The table gives each bench's summed run time in the run at 9f0cca5, from the start and end of its run
folders, one ngspice a core, so it is close to its CPU time.

| Part | Runs | Summed run time at 9f0cca5 (min) | Summed run time at 8a2566e, older kind (min) |
|---|---|---|---|
| conv (transistors and the model's block decks) | 10 | 117.6 | 155.3 |
| pattern | 6 | 67.7 | 81.7 |
| act_hold | 6 | 35.2 | not run |
| trim | 20 | 17.0 | 29.9 |
| strongarm (offset samples in both ranges) | 50 | 11.2 | 17.7 |
| bitline, clamp_loop, bias_loop | 30 | 13.4 | 29.2 |
| gain | 40 | 6.2 | 10.1 |
| startup, drift | 20 | 8.3 | 9.5 |
| flow, logic | 2 | 1.4 | 2.0 |
| planted faults of the column | 3 | 11.5 | 18.4 |
| whole run, CPU printed by .ci/run | | 295.2 | 369.2 |

Five attempts are recorded. The first CI run with the shared runs, the levers, the new comparator, the
activation latches and their deck (3aea234) printed 494.3 on the older kind (about 224.5 scaled) and failed
code_error, and the latches were taken out. The run at 8a2566e (369.2, about 167.7 scaled) was the second.
The third is the list of levers that did not help, in doc/design_notes.md (Simulation time, Failures met):
device bypass, DC sweeps of the ratio deck, sources altered in place, and noopiter in the drift deck. The
fourth is the pair of runs above, with the latches back and every code exact. A tighter charge tolerance, which also
kept ngspice from stepping over clock edges, cost 1.6 to 2.4 times the CPU and was not taken (doc/design_notes.md,
Clock edges crossed in one step). A fifth set of levers, the solver's tolerances, its integration method
and largest step, and the clock's edges, was tried on a whole-column deck. Those that kept every code exact
took off at most a sixth of its time points and moved vint by up to 0.7 mV and the supply current by up to
1.3 %, so none was taken (doc/design_notes.md, Solver settings and clock edges). No row, corner, range,
sample, conversion or planted fault was removed.

The whole-column decks (conv, pattern and act_hold) take about 80 % of the run. About half of a
whole-column run's transient goes into the synthesised sequencer, now 102 kit cells with the sixteen
activation latches, which switch at every clock edge and whose clock edges set most of the time points
(doc/design_notes.md, Where a whole-column run spends its time). The cut that brings CI back within 200 and
toward 165 must come from there, before the standby and mode decks are added. The standby circuits, kept
off main for this reason, make each whole-column run about 42 % longer, and their chained standby and mode
deck costs three to four conversion decks a run (doc/design_notes.md, Open after the shared runs).

## Model

model/ holds the Python model of the conversion. The code is the number of strobes j = 1 to 35 at which
2k·g + b − j + e is still positive, with k the active products, g the conversion gain, b the offset and e the
noise, all in counts. Its parameters come from block decks that the conv and trim benches simulate at the
run's corner, range and mismatch sample, through the header and netlists that signoff hands a command bench.

| Part | Equation | Block deck |
|---|---|---|
| ratio α(trim)·r | (I16 − I0)/16 in reference units (Iref/8) at 1.00 V, every trim | benches/ratio_sweep.sp |
| gain g | κ · α(trim)·r · mean of the ratio over the ramp from 0.70 V to the top | ratio_sweep.sp, model_integrator.sp |
| κ | (B(16) − B(1)) over the DC column charge of the same two sums | benches/model_integrator.sp |
| keep-alive against cancel | κ · 16 · keep/8 − 12.5 · cancel/8 | ratio_sweep.sp |
| phase edges | B(k) − κ · column charge + cancel charge | model_integrator.sp |
| comparator | (lag − offset)/count | benches/strongarm.sp, its two threshold searches alone |
| leakage | current into vint over 16 + 2k clocks, in counts | benches/leakage.sp |
| noise e | column output current density integrated over the 16-clock window, rms in counts | benches/column_noise.sp (.noise) |

B(k) is the de-integration line at its starting edge less vth, in counts of the measured de-integration
slope, from the drawn core, bias, mirror and integrator driven by pulse sources. The noise is a .noise
estimate of cells, clamp and mirror (ngspice has no periodic noise analysis), and is labelled as one
wherever it is printed. Temperature enters through the block decks, which run at each corner's
temperature, and the mismatch residual after trim follows 1/T as gm/I does in weak inversion (design review,
C6). The trim routine sweeps the trim from 0 on a modelled all-ones conversion and keeps the lowest setting
that reads 32.

- The conv bench (`make model`) converts the sums 1, 16, 0, 15 and 8 on the whole column's transistors at
  trim 7, prints their codes, conversion time and supply current, and then runs the block decks of the same
  corner and range. It prints conv.code_diff, the largest difference between the model's codes and the
  transistor codes of 0, 8 and 16 products, and conv.inl_count, the largest distance of 2k·g + b from the
  middle of code 2k's bin over all 17 sums at the model's trim, found on the fast-range blocks of the same
  corner (a low-power run simulates them too). Where no setting reads 32, it prints the INL at the end of
  the sweep nearest full scale, which is more than half a count, with trim_found = 0, so the transistor rows
  of that run are still judged.
- The trim bench finds the setting on the model's fast-range blocks of each mismatch sample and prints
  trim.err_pct_fast and trim.err_pct_low_power, the transistor ratio error at that setting in both ranges
  (in the low-power range from benches/ratio_setting.sp, which reads that setting alone).
- `make records` takes the records too long for CI from the block figures of the last sign-off run into
  build/model/: the code error over 1,000 mismatch draws at each corner in both ranges, the transfer and INL of
  all 17 sums, and the drift of the trimmed samples. Their last results are in doc/design_notes.md.

## Sequencer flow

`make flow` runs scripts/flow_sequencer.sh, which takes rtl/sequencer.sv through the stock
OpenROAD-flow-scripts flow on sky130hd with a 20 ns clock on clk, and prints the routed block's violations and
its worst setup and hold slack. The configuration, SDC and post-CTS step are in flow/, and everything the run
writes goes under build/flow/. The flow repairs timing at a slow corner (ss_100C_1v60) and a fast one
(ff_n40C_1v95) with a 0.1 ns hold margin. The SDC sets 5 % derates, early and late, a clock uncertainty of
0.2 ns for setup and 0.05 ns for hold, and the port delays below. Once the tree is built they count from its
mean arrival, so the flow reads the SDC again after CTS and repairs timing after that.

| Ports | Driven by or driving | Delay max / min (ns) |
|---|---|---|
| rst_n, start, range | bench pins, launched on the rising edge | 4.0 / 0.5 |
| cmp | comparator latch, at most 1.3 ns after the rising edge, sampled on the falling edge | 2.0 / 0.5 |
| rst_int, int_en, can_en, deint_en, code[5:0], done | integrator switches and code pins, 10 fF | 4.0 / 0.0 |
| act[15:0] | bench pins, held until 3 ns after the rising edge that closes the latches | 4.0 / 3.0 |
| act_held[15:0] | the cells' activation gates, 16 fF | unconstrained outputs of the latches |

The figures are read by scripts/flow_figures.py from 6_final.odb and the 6_final.spef that OpenRCX extracts,
with one corner loaded in each openroad session.

- Setup slack covers setup and recovery checks, hold slack covers hold and removal.
- violations adds the detailed router's last DRC count, the antenna net violations and the max slew,
  capacitance and fanout violations at both corners.
- OpenRCX has one nominal RC set, so both corners are timed with the same parasitics.

| Figure | Limit | Result | Worst at |
|---|---|---|---|
| violations | 0 | 0 | |
| setup_slack_ns | at least 0 | 2.789 ns | slow, an activation latch timed from its opening edge, half a clock late |
| hold_slack_ns | at least 0 | 0.224 ns | fast |

These come from the flow bench of the CI run at f80bbba (90 s). The latch gate act_open is declared as a
generated clock, an inverted copy of clk, once the tree is built, because TritonCTS fails on a generated
clock before. A latch output is then timed from the gate's opening edge, which the model places half a clock
late, and that path holds the least setup slack. LVS of the routed block is not run, and none is claimed.

The column's decks simulate build/sequencer.sp, the netlist of the project's own synthesis (102 cells, 11 of them
buf_2 output buffers, 20 flip-flops and 16 latches), because the flow synthesises the RTL again with its own script and the
two netlists share neither cells nor instance names, and no equivalence check between them is run. At 248cb68,
before the cancel window's falling-edge register, the routed block was 52.4 um square at 48 % utilisation and
6_final.v held 96 cells, 19 of them added by the flow (14 clkdlybuf4s15_1 port buffers, three clkbuf_8 and a
clkinv_1 load in the clock tree, and a buf_2 on the reset net), with 28 tap cells and 224 fill cells beside
them. With the activation latches (flow bench of the CI run at f80bbba) the block is 58.8 um square at 55 %
utilisation and 6_final.v holds 146 cells, 46 of them clkdlybuf4s15_1 that the flow adds on ports and for hold.

## Tools

The project needs ngspice, Yosys, Icarus Verilog, Magic, Netgen, KLayout (which signoff runs for LVS and DRC), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pytest and matplotlib, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command of this design flow. `signoff run` judges every row of the specification at
every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list (`signoff/pending`), which says why each item is open. `.ci/run` runs the second command
above.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, top level `cim_column.sp` |
| rtl/ | `sequencer.sv`, the state machine and counter |
| scripts/ | sequencer synthesis to kit cells and its SPICE netlist, sequencer flow and its figures, RTL test runner, bench fixture writer, layout picture, datasheet plots and table |
| flow/ | configuration, SDC, post-CTS step and timing session of the sequencer flow |
| layout/ | `column_core.tcl`, the Magic script that draws the core from the kit's device generators |
| benches/ | ngspice decks, and the Python measurements run after them |
| model/ | Python model of the conversion, its command benches and its long records |
| tb/ | self-checking RTL bench and reset test of the sequencer |
| signoff/ | sign-off configuration, locked limits and the pending list |
| crossings/ | configuration of the corner crossings, run outside CI |
| tests/ | unit tests of the measurement code, cases in `tests/cases/` |
| doc/ | datasheet, design review and design notes |
