# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic
(`signoff sim`, one bench at one corner) unless an entry says otherwise.

## Bitline window (R1)

The bitline bench was run once at each corner in both ranges (`signoff sim signoff/cim_column.toml bitline
--corner C --at fast=F`, schematic). V_BL stays inside the 0.20 to 0.56 V window everywhere, and moves at most
1.1 mV from 1 to 16 active cells.

| Corner | V_BL at 1 / 16 cells, fast (mV) | V_BL at 1 / 16 cells, low power (mV) | Worst dvbl (mV) |
|---|---|---|---|
| tt_27C_1v80 | 384.2 / 382.9 | 384.8 / 383.8 | 0.82 |
| ss_n40C_1v62 | 460.8 / 459.7 | 461.4 / 460.4 | 0.71 |
| ff_125C_1v98 | 283.8 / 282.2 | 284.7 / 283.2 | 1.10 |
| sf_n40C_1v62 | 410.4 / 409.3 | 411.0 / 410.0 | 0.71 |
| fs_125C_1v62 | 334.5 / 332.9 | 335.5 / 334.0 | 1.10 |

The conv bench prints the integrator's extremes over its five conversions. At sf_n40C_1v62 they are 0.655 to
1.307 V in the fast range and 0.666 to 1.309 V in the low-power range (`signoff run
signoff/cim_column.toml` at e2b3e88, schematic). The top is well under the 1.37 V budget. The bottom dips
15 mV under the budget's 0.67 V, because the reference keeps running for the clock in which the last strobe is
sampled. The codes at that corner are still within one count (below).

## Trim setting

The trim pin is fixed at 7 in every whole-column deck. At tt_27C_1v80 in the fast range the conv bench read
31 for 16 products at trim 6 and 32 at trim 7, so 7 is the lowest setting that reads 32 (schematic, one run
each). The trim is found in the fast range, and the low-power range uses the same setting.

## Open at the cold corners

- **Mirror input headroom.** The cascode mirror's input PMOS needs a VSG of 1.07 to 1.10 V at 17 uA when cold,
  so col_cd sits at 0.53 V (sf_n40C_1v62) and 0.57 V (ss_n40C_1v62) against the 0.77 V of the plan. The column
  cascode then has about 0.12 V across it with a bitline of 0.41 to 0.46 V. The clamp still regulates (bitline
  bench above), but the margin is small.
- **Mirror cascode bias.** vcp from replica_bias ranges from vdd - 0.28 V (fs, low power) to vdd - 0.98 V (sf,
  fast). The mirror bench finds no single vcp that keeps the ratio within 0.2 % from 0.67 to 1.37 V at the
  output at ss and sf, -40 C, or at fs, 125 C and 1.62 V.
- **Integrator charge injection.** In the first circuit the injection at the start of integration was 0.24
  count at typical and up to 0.34 count cold (integrator bench), against a budget of 0.1 count. The precharge
  of the steered nodes took it to -0.06 to +0.03 count (Offset and gain over the corners).

## Codes at every corner

These are the codes of the first circuit. The offset fixes, the new comparator and the drawn core changed them,
and the present codes are in Offset and gain over the corners and in the README.

From `signoff run signoff/cim_column.toml` at e2b3e88 (schematic, trim 7). Codes are in the order of the conv
bench, for 1, 16, 0, 15 and 8 products, expected 2, 32, 0, 30 and 16.

| Corner | Fast range | Low-power range |
|---|---|---|
| tt_27C_1v80 | 2 32 0 30 16 | 2 32 0 30 16 |
| ss_n40C_1v62 | 3 32 0 30 16 | 2 32 0 30 16 |
| ff_125C_1v98 | 2 32 0 30 16 | 2 31 0 29 16 |
| sf_n40C_1v62 | 3 32 0 30 16 | 2 31 0 29 16 |
| fs_125C_1v62 | 2 31 0 30 16 | 2 31 0 29 15 |

Every code is within one count, as the code_error row asks, but the errors have a pattern. Cold in the fast
range one product reads 3, so the offset above the quarter count of the cancel stack is larger there (the
integrator's charge injection grows when cold). In the low-power range at the hot and sf corners full scale
reads 31, so the gain at the fixed trim falls by up to 1 %. The pattern bench shows the same at sf_n40C_1v62,
where five of six codes read one high.

## Column core and bias

- **Latches from `.nodeset`.** With the weights set by `.nodeset` and an `op`, the latches of six or more
  active cells settled half-way (q = 0.83 V). Latch states are now set with `.ic`, and each cell count is a
  short transient from that operating point, with the latch levels checked at its end.
- **False operating point at ff, 125 C.** At 10 and 12 active cells the clamp_loop operating point converged
  to a state where every cell fought the shared write lines (q = 0.35 V). The held write lines now carry a
  `.nodeset` as well.
- **PMOS model bins.** A single 4 um pfet_01v8 leg on vbp gave 0.744 uA where two 2 um devices give 1 uA,
  and a load of half the diode width gave 0.66 uA instead of 0.5 uA. Every PMOS on vbp is now the same
  2/2 unit.
- **Mirror cascode bias.** A pfet_01v8 diode of 0.42/2 set vcp to 0.53 V, because its |Vth| is about 1.0 V.
  The diode is now a pfet_01v8_lvt of 0.42/1.2, like the mirror cascodes it biases.
- **Stack mirror device.** 2/4 needed 0.16 V of VDS,sat at 125 C. 2.5/3.2 (8 um²) needs 0.134 V.
- **Bitline level.** An amplifier of 10/1 put the bitline at 0.397 V. 14/1 gives 0.384 V at typical.
- **Clamp cascode.** At -40 C with 16 cells a 4/0.5 cascode had 0.10 V across it against a VDS,sat of
  0.108 V. 8/0.5 has 0.112 V against 0.079 V.

## Mirror and integrator

- **Trim steps.** Trim units of 2.4 um beside main devices of 28 um gave steps of 1.8 % instead of 1.1 %,
  through the narrow-width effect. The main devices are now fingers of the same 2.4 um.
- **Cascode output resistance.** A 50/0.5 lvt cascode let the ratio move 0.68 % from 0.67 to 1.37 V at the
  output. 150/1.5 moves it 0.195 %.
- **Mirror VSG.** Main devices of 100/1 needed a VSG of 1.04 V at 17 uA at typical and 1.17 V at ss, -40 C.
  W/L of 437 (L = 0.5) gains about 120 mV.
- **Column dump well.** A column dump follower of W = 100 with its body on its source loaded the dump node
  with its well. Make-before-break shared that charge with vint (+0.65 and -0.30 counts). Its body is now on
  vdd, and 40/0.35 brought the injection at the start of integration from 0.36 to 0.24 counts.
- **Column switch charge.** An lvt PMOS of 20/0.35 into vint carried too much channel charge. A short
  pfet_01v8 (L = 0.15) with a small dump-side device took the injection from 0.65 to 0.36 counts.
- **Column switch type.** A PMOS alone does not conduct at vint = 0.70 V when cold, because pfet_01v8 has
  |Vth| near 1.0 V there. The column switches are transmission gates.
- **Reset switch.** An nfet_01v8 of W = 2 left 13.9 mV after six clocks at ss, -40 C. An lvt device of
  W = 4 leaves 0.2 mV.

## Comparator

- **PMOS input pair.** The plan's PMOS-input StrongARM cannot work at a 0.70 V input. pfet_01v8 passes about
  2 nA at a VSG of 0.92 V (sf, -40 C, W = 12, L = 2), and only 2 uA at 1.1 V even at typical. The input is
  an nfet_01v8_lvt pair instead, behind a static preamplifier.
- **Long input pair on the latch.** An lvt pair of 12/2 driving the latch directly pushed its drains up to
  2.6 V by channel charge, more on the stronger side, and decided a 20 mV input wrongly. L = 0.5 fixed that.
- **Kickback.** A clocked pair of 24/0.5 dropped inn (behind 1 kOhm) by 60 mV at the edge and about 11 mV
  during the decision, while inp on 8 pF barely moved, an offset of about 10 mV. The static preamplifier
  brings the kickback to 0.016 mV.
- **Preamplifier without cascodes.** The latch's common-mode kick became an 11 mV differential error through
  the unequal source impedances of inp and inn. Cascodes with their gates on vdd fixed it.
- **Preamplifier recovery.** A load drop of 0.4 V gave a gain of 15 but about 2.5 ns for each e-fold of
  overload recovery. 0.3 V gives a gain of about 9.
- **Latch loading.** NOR gates placed directly on the StrongARM outputs loaded them by the held state, a few
  mV of hysteresis, and 1 mV decisions failed. Inverters now sit between the StrongARM and the NOR latch.

## Sequencer synthesis

- **Power-gating cells.** Yosys abc picked sky130_fd_sc_hd__lpflow_isobufsrc_1. The script now keeps the
  lpflow and probe cells out.

## Benches

- **Sequencer state lost to the time step.** With trapezoidal integration and a 5 ns largest step, the
  low-power pattern deck read 10 for 14 products and 9 for 12. The timer register of the synthesised
  sequencer went from 11 to 14 at one clock edge, so integration ended two clocks early and the cancel stack
  stayed on. The same conversion with a 1 ns or 2 ns step, or with gear integration, counted correctly. The
  whole-column decks now use gear integration and a 2 ns largest step.
- **Time step and CPU time.** A `.tran` step of 0.5 ns caps ngspice's largest step at 0.5 ns, and a
  five-conversion deck then ran for more than 16 CPU-minutes. Breakpoints of the clock and pin sources set
  the small steps that the edges need.

- **Parameters in control scripts.** In a `.control` section `>` and `<` are read as redirection, so
  comparisons use gt, lt and le. Deck parameters reach the control script only through `.csparam`.
- **Post scripts.** signoff runs a post command through bash, so node names in its arguments are quoted.
- **Temperature inside a deck.** `option temp` before `reset` is lost, because reset reloads the corner's
  `.temp`. The drift bench sets it after each reset.
- **Latch node names on the drawn core.** The latch-state includes name the extracted core's flat nets
  (xcell0_q). The first crossing run at c03f0cc had no layout key for column_core, so it simulated the
  hierarchical schematic and ngspice stopped on `.ic` and `.nodeset` in the bitline, clamp_loop and bias_loop
  benches. The crossing configuration now gives column_core its layout too.

## Drawn column core

column_core is drawn by layout/column_core.tcl (`make layout`, which writes build/column_core.gds). Every
device comes from the kit's generators without guard rings, in one cell per device type, and is placed by
instance.

- One row of 36 slices at a 4.8 um pitch, 172.8 × 38.1 um in all (6576 um²). From left to right: dummy
  mirror, bias 0 to 3, reference 0 to 3, keep-alive, cells 0 to 15, cancel, reference 4 to 7, bias 4 to 7,
  dummy mirror. Bias and reference stacks therefore share the centroid of the 16 cells.
- Each slice holds its mirror device (2.5/3.2, gate contact on top) at the bottom, the weight and activation
  switches above it, and in a cell slice the 6T latch above those. Every mirror is the same cell in the same
  orientation. The dummies have gate, source and drain on vss, so LVS drops them.
- vb is a single metal1 line over the gate contacts of all 34 mirrors. A substrate tap rail on metal1 runs
  under the whole row and carries vss.
- The bitline is one metal2 line from the keep-alive to cell 15 (77 um) with one metal2 drop of 9 um to the
  column clamp. rbl and bbl run the whole row on metal3, above the bitline.
- The three clamps sit side by side under the cells (column, reference, bias), each with its 10 × 10 um MIM
  below it. col_amp and col_cg are separate ports; the reference and bias clamps tie the cascode gate to the
  amplifier output inside the core.
- The cascodes (8/0.5) and the clamp amplifiers (14/1) are drawn as two fingers, so the extracted netlist
  holds two devices of half the width where the schematic has one.
- Labels in the top cell name bl, rbl, bbl, and q and qb of each cell (xcell0_q, xcell0_qb and so on), so a
  deck can probe them even when LVS fails.

### Extracted wiring

Wire capacitance from `signoff extract signoff/column_core.toml column_core` at 8b27635 (Magic, capacitance
only; coupling is counted on both nets, device junctions and gates are in the devices):

| Net | Wiring (fF) | Schematic estimate (fF) |
|---|---|---|
| bl | 20.9 | 30 |
| rbl | 31.0 | 12 |
| bbl | 34.1 | 12 |
| cbl | 2.4 | 2 |
| vb | 65.3 | 40 |
| wbl / wblb | 24.5 / 25.3 | 25 / 25 |

The core's total wiring is 375.6 fF (column_core.wiring_fF). rbl and bbl are heavier than estimated because
they span the row to reach both halves of the split stacks.

### Sign-off

`signoff run signoff/column_core.toml` ended in SIGNOFF PASS at 8b27635, and again at f619798 with the same
figures: no DRC error in the KLayout deck or Magic's full rules, LVS match, and the planted fault caught by
lvs. The core_bitline bench (extracted core, mirror and replica bias as schematic) gave these worst deviations
from the 8-cell level over 1 to 16 cells:

| Corner | Fast range (mV) | Low-power range (mV) | V_BL at 1 / 16 cells, fast (mV) |
|---|---|---|---|
| tt_27C_1v80 | 0.82 | 0.75 | 384.6 / 383.4 |
| ss_n40C_1v62 | 0.73 | 0.63 | 461.5 / 460.4 |
| ff_125C_1v98 | 1.10 | 1.04 | 283.9 / 282.3 |
| sf_n40C_1v62 | 0.72 | 0.64 | 410.5 / 409.4 |
| fs_125C_1v62 | 1.10 | 1.02 | 335.4 / 333.8 |

The specification's limit is 10 mV; the schematic gave 1.10 mV at worst.

### Clamp loop on the extracted core

The clamp_loop bench was run once at each corner in both ranges on the extracted core (`signoff sim
signoff/cim_column.toml clamp_loop --corner C --at fast=F`, with column_core's layout key added to
cim_column.toml, the clamp_loop deck of 3ca4304 with the extracted probe names, and the layout of 8b27635).
Phase margin in degrees, at zero products and the worst over 1 to 16:

| Corner | Low power, 0 / 1 to 16 | Fast, 0 / 1 to 16 |
|---|---|---|
| tt_27C_1v80 | 62.5 / 71.0 | 78.1 / 81.7 |
| ss_n40C_1v62 | 64.0 / 72.1 | 78.8 / 82.3 |
| ff_125C_1v98 | 61.4 / 70.0 | 77.2 / 81.1 |
| sf_n40C_1v62 | 62.3 / 70.7 | 77.6 / 81.4 |
| fs_125C_1v62 | 63.3 / 71.7 | 78.6 / 82.1 |

The schematic with its 30 fF bitline estimate gave 58.1 and 67.6 at ff_125C_1v98 in the low-power range. The
drawn bitline is lighter, so both margins gain about 3 degrees.

### Failures met

- **Device origin.** The generators centre the bounding box, not the channel, so a device with its gate
  contact on one side only sits 0.155 um (minimum nfet) off the point it was meant for. This gave 2,400
  metal1 spacing errors. Each device cell now records its channel centre, and instances are placed by it.
- **Stale cells.** Magic reads a cell from disk when a .mag of that name exists, and a second run drew new
  devices over the old ones ("Can't place a cell on an exact copy of itself"). The script now deletes its own
  cells' .mag files first.
- **Units while drawing.** With `units microns` set, the two-finger cascode came out with overlapping fingers
  and broken contacts. The generators now run under internal units, and microns are used only to read the
  channel's box.
- **Cancel cascode.** Drawn first at the left of the cancel slice, it overlapped the last cell's write device
  and sat inside the latch well (diff/tap.9). It moved 1.5 um right, with the slice's vdd riser beside it.
- **Latch well.** The pfet generator draws its own well 0.71 um below the channel, which left a notch under
  the shared well (nwell.2a, hvi.5). The shared well now starts below it.
- **MIM spacing.** The via stack from the clamp amplifier to the MIM top plate was 1.0 um from the capacitor
  (capm.11 asks 1.34 um to unrelated metal3). It moved up.
- **Tap contact.** The clamp load's well tap had 0.07 um of li1 around its contact (li.5 asks 0.08 in one
  direction). The li1 was widened.
- **Bench neighbours.** With replica_bias and cascode_mirror listed as schematic cells, the analog run failed
  core_bitline_regulation because those cells have no layout. The deck now includes them from circuits/.
- **Parallel runs.** `signoff run` starts every corner's ngspice at once. We run it under `taskset -c` with
  two CPUs.

## Comparator bias, offset and lag

The preamplifier runs on a fixed current from iref. One 2/2 pfet_01v8 unit on vbp (0.5 uA) feeds a 1/4
nfet_01v8 diode, and twelve copies of that diode form the tail (6 uA). The loads are 150 kOhm res_high_po
resistors, where the first circuit had pfet_01v8 devices in triode with their gates on vss. On a fixed current a
poly load keeps the drop (0.45 V at typical) and the time constant of op and on nearly the same at every
corner, and that time constant sets the lag on the falling ramp. The sheet resistance moves about ±14 % with
the res corner and about +5 % and -3.5 % from 27 C to the temperature extremes.

en is driven by deint_en. It gates only the latch's tail, so the latch does not evaluate and q holds outside
de-integration. The preamplifier stays on (see the failures below).

| Pin | Direction | Function |
|---|---|---|
| inp | input | integrator node vint |
| inn | input | threshold vth |
| clk | input | strobe, the latch evaluates while clk is high |
| en | input | latch enable, deint_en |
| range | input | 1 for the fast range, 0 for the low-power range, which lowers the tail current and lengthens the loads |
| vbp | bias | gate of the 0.5 uA pfet_01v8 unit, from replica_bias |
| q | output | high when inp was above inn at the last strobe, held through the reset phase |
| vdd, vss | supply | |

The instance in cim_column is `xcmp vint vth clk deint_en range vbp cmp vdd vss strongarm`. The range pin came later
(Offset in both ranges, below).

### Figures over the corners

From `signoff sim signoff/cim_column.toml strongarm --corner C --at fast=0,1 --samples 0` at ed6b0cc (schematic).
The earlier columns come from the same bench at ed6b0cc run on the circuit of 04d9507, which is the first
circuit with the two new pins left unconnected.

| Corner | Idle (uA) | Deciding, fast / low power (uA) | Lag, fast / low power (mV) | Earlier idle (uA) | Earlier lag, fast / low power (mV) | Delay (ns) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 6.25 | 11.54 / 7.60 | 3.83 / 0.99 | 8.96 | 2.23 / 0.56 | 0.77 |
| ss_n40C_1v62 | 6.00 | 10.35 / 7.13 | 3.94 / 0.98 | 5.85 | 11.75 / 0.79 | 1.27 |
| ff_125C_1v98 | 6.79 | 13.42 / 8.42 | 3.85 / 0.99 | 12.15 | 2.00 / 0.56 | 0.55 |
| sf_n40C_1v62 | 6.20 | 10.39 / 7.27 | 3.59 / 0.87 | 5.68 | 14.44 / 0.79 | 1.09 |
| fs_125C_1v62 | 6.42 | 11.37 / 7.68 | 4.31 / 1.11 | 7.31 | 2.94 / 0.79 | 1.11 |

- Idle is the supply current with en and clk low, the preamplifier and its bias branch. Deciding is the average
  over nine clocks with en high, the latch's switching included.
- Lag is the extra input that a strobe needs on a ramp falling 20 mV a clock (1 mV/ns fast, 0.25 mV/ns low
  power), against the static threshold. A positive lag counts strobes that already see vint below vth. Its
  spread over the corners is now 0.72 mV fast and 0.24 mV low power, against 12.4 mV and 0.23 mV before.
- The constant part of the lag grew. The conversion's offset b therefore rises by about 0.08 count fast and
  0.02 count low power at typical, and falls by about 0.4 to 0.5 count at ss and sf, -40 C, in the fast range.
  The offset table must take these values.
- Delay is the slowest clock-to-q of the ten decisions, 1 and 20 mV, either range.
- The static offset with nominal devices reads 0.06 mV at every corner, inside the search's resolution of 0.12 mV.

The offset row (comparator_offset, 20 mismatch samples at tt_27C_1v80, fast) reads a mean of -0.50 mV and a
σ of 1.00 mV, so mean ± 3σ is -3.50 to +2.49 mV against ±5 mV (`signoff sim signoff/cim_column.toml strongarm
--corner tt_27C_1v80 --at fast=1 --samples 20` at ed6b0cc, schematic). The input pair alone has a σ of
0.97 mV by the kit's mismatch slope.

### Column

The conv bench was run with the new comparator at the corners where the first circuit read off codes, and at
typical (`signoff sim signoff/cim_column.toml conv --corner C --at fast=F --samples 0` at 7a879c8 or later
with the same circuits, schematic). Codes are for 1, 16, 0, 15 and 8 products, expected 2, 32, 0, 30 and 16.

| Corner and range | First comparator | New comparator | Supply current (uA) |
|---|---|---|---|
| tt_27C_1v80, fast | 2 32 0 30 16 | 2 32 0 30 16 | 71.96 (74.3 before) |
| tt_27C_1v80, low power | 2 32 0 30 16 | 2 32 0 30 16 | 25.11 (28.6 before) |
| ss_n40C_1v62, fast | 3 32 0 30 16 | 2 32 0 30 16 | 69.21 |
| sf_n40C_1v62, fast | 3 32 0 30 16 | 2 32 0 30 16 | 69.27 |
| ff_125C_1v98, low power | 2 31 0 29 16 | 2 31 0 29 16 | 30.08 |
| sf_n40C_1v62, low power | 2 31 0 29 16 | 2 31 0 29 16 | 24.42 |
| fs_125C_1v62, low power | 2 31 0 29 15 | 2 31 0 29 15 | 26.77 |

The cold fast-range codes that read one high are now exact, because the lag there fell by 8 to 11 mV. The
low-power codes that read one low at full scale did not move, since the lag changed by 0.5 mV or less there.
They come from the conversion's gain and offset at those corners, not from the comparator. The supply
current row is held at typical only.

### How the bench finds the threshold

The strongarm bench bisects the input at the third strobe after en rises, one short transient a step and nine
steps a search over ±30 mV. The input is read at the strobe as v(inp) - v(inn), so the lag of the bench's own
source does not enter. A static search gives offset_mv, and a search on a ramp at the range's de-integration
slope gives the threshold on the ramp, and lag_mv is the difference. A third search lowers the comparator's inn
by 3 mV through a source inside the bench and must move the threshold by 3 ± 0.3 mV (check_mv, 3.05 at every
corner). If it does not, or a search loses its bracket, the bench prints neither figure and both rows fail.

### Failures met

- **Switched preamplifier.** With the tail switched by en, the pair's sources floated to 0.60 V while off and
  fell 0.45 V at every turn-on. With inp held on its 8 pF alone, vint dropped 8.3 mV (66 fC, 0.41 count) at
  each enable (tt_27C_1v80 fast, schematic, a copy of the strongarm bench's deck with rinp raised to 1 GOhm,
  run in ngspice on its own). In the column that charge lands on vint as de-integration starts. The
  preamplifier now stays on, and en gates the latch only. Switching it would have saved about 2.5 uA of the
  full-scale conversion's supply current (6 uA for the 23 of 56 clocks outside de-integration).
- **Offset row missed.** With 100 kOhm loads, a 2/0.5 latch input pair and 1/0.15 cross-coupled devices, the
  20 samples read -5.75 to +6.84 mV (σ 2.10 mV). The preamplifier's DC gain was only 6.6 at typical
  (operating points at 0 and 1 mV of input on a copy of the bench's tt_27C_1v80 deck). Loads of 150 kOhm, a
  4/0.5 input pair and 2/0.3 cross-coupled devices bring it to the figure above.
- **Tail ratio.** A single 12/4 tail under the 1/4 diode drew an idle current of 8.7 uA at typical instead of
  about 6.5 uA, through the narrow-width threshold shift of the diode. The tail is now twelve separate 1/4
  units.
- **Lag of the first comparator.** Its triode loads, gates on vss, have their highest resistance for slow PMOS
  at -40 C and 1.62 V, where the tail current was also lowest. op and on then recovered too slowly from each
  strobe, and a strobe on the fast ramp counted with inp 11.8 mV (ss) and 14.4 mV (sf) below inn.
- **Control-script vectors.** A vector made with let after a transient belongs to that transient's plot and
  is gone after the next one. The bench makes its search state before the first transient, in the const plot,
  and writes it as const.name.
- **sequencer_tran did not run.** The deck did not include build/sequencer.sp, so ngspice stopped at an unknown
  subcircuit. It includes it now.

### Input offset in both ranges

The offset row (comparator_offset) now runs the strongarm bench in both ranges and keeps its ±5 mV. We aimed
for a mean ± 3σ within ±4 mV in each range at tt_27C_1v80, with the lag on the falling ramp held within about
0.3 mV of its earlier value at every corner and range. The lag is part of the conversion's offset b, which sits
at 0.63 to 0.77 count, and full scale clears 32 by only 0.04 count at sf_n40C_1v62 in the low-power range
(Offset table, below), so the lag cannot move far in either direction.

Each device's share of the offset was found on copies of the bench's nominal tt_27C_1v80 deck, with a source of
5 or 10 mV in series with one gate and the static threshold read by the bench's own search (0.12 mV
resolution). The threshold shift over the gate step is the device's weight at the input. The weight times the
kit's slope over √(W·L), times √2 for a pair, is the pair's σ at the input.

| Pair | Size before | Weight, fast / low power | σ at the input, fast (mV) | Size now | Weight, fast / low power | σ at the input, fast (mV) |
|---|---|---|---|---|---|---|
| preamplifier input xm33, xm34 (nfet_01v8_lvt) | 16/4 | 1 / 1 | 0.97 | 64/1.25 | 1 / 1 | 0.86 |
| latch input xm1, xm2 | 4/0.5 | 0.25 / 0.22 | 0.83 | 4/0.5 | 0.18 / 0.18 | 0.59 |
| latch NMOS xm3, xm4 | 2/0.3 | 0.082 / 0.070 | 0.50 | 8/0.6 | 0.082 / 0.070 | 0.18 |
| latch PMOS xm5, xm6 | 2/0.3 | about 0.01 / below 0.01 | 0.13 | 2/0.3 | not measured | 0.13 |
| cascodes xm37, xm38 | 2/0.5 | 0.035 / 0.035 | 0.17 | 2/0.5 | not measured | 0.17 |
| root sum of squares | | | 1.38 | | | 1.08 |

The reset devices, the output inverters and the NOR latch moved the threshold by less than the search's
resolution for a 20 mV gate step. The latch pair's weight of 0.25 is twice what the preamplifier's DC gain of
about 8 would give, so the latch stages matter nearly as much as the input pair.

- **Input pair, 64/1.25 (80 um²).** Its gate charge follows the falling ramp and adds to the lag in proportion
  to its area over its gm. At 32/4 (128 um²) the typical lag rose 1.47 mV fast and 1.69 mV low power. At a
  fixed 64 um², 32/2 read 2.69 and 3.58 mV and 64/1 read 2.69 and 3.82 mV against 3.13 and 3.81 mV for 16/4,
  because the wider pair sits nearer weak inversion and has more gm. 64/1.25 is the largest area we found that
  keeps the typical fast lag in place. It also raises the preamplifier's gain, so the latch pair's weight falls
  from 0.25 to 0.18. It can be drawn as eight fingers of 8 um.
- **Latch NMOS pair, 8/0.6 (4.8 um²).** Its weight and the lag stay as they were, and its σ at the input falls
  from 0.50 to 0.18 mV. The latch then switches more charge. The deciding current rises from 11.9 to 16.3 uA
  fast and from 2.9 to 4.2 uA low power, and the clock-to-q delay from 0.74 to 1.33 ns at typical and 2.31 ns at
  sf_n40C_1v62 (fast), well inside the half clock before the sequencer's falling-edge flop samples q.
- **Latch input pair, kept at 4/0.5.** Its gate loads op and on. At 8/0.5 both typical lags rose 0.47 mV for
  0.15 mV less σ at the input.
- **Low-power tail, 1.2 uA.** With the larger pair and the tail at a sixth of its fast-range current (1 uA),
  the low-power lag read 4.98 mV at fs_125C_1v62 against 5 mV. With one diode unit fewer the tail draws a fifth
  (1.2 uA), the low-power drop is 0.27 V as in the fast range, and the typical low-power lag is back at
  3.80 mV. A quarter (1.5 uA, the extra diode units at l = 5.5) took it to 3.45 mV, which b cannot lose at
  ff_125C_1v98 in the low-power range.

Offset, 20 mismatch samples at tt_27C_1v80, schematic (`signoff sim signoff/cim_column.toml strongarm --corner
tt_27C_1v80 --at fast=0,1 --samples 20`):

| Circuit | Range | Mean (mV) | σ (mV) | Mean ± 3σ (mV) |
|---|---|---|---|---|
| before, at 857b05b | fast | -0.48 | 1.49 | -4.95 to +3.99 |
| before, at 857b05b | low power | -0.47 | 1.38 | -4.61 to +3.68 |
| new sizes, low-power tail at 1 uA | fast | -0.30 | 1.06 | -3.48 to +2.89 |
| new sizes, low-power tail at 1 uA | low power | -0.36 | 1.10 | -3.65 to +2.92 |
| now, at ed7a636 | fast | +0.01 | 1.31 | -3.91 to +3.93 |
| now, at ed7a636 | low power | +0.05 | 1.35 | -3.98 to +4.09 |
| now, at ed7a636, `--seed 2` | fast | -0.36 | 0.95 | -3.21 to +2.48 |
| now, at ed7a636, `--seed 2` | low power | -0.40 | 0.84 | -2.92 to +2.11 |

The fast range meets the ±4 mV aim and the low-power range misses it by 0.09 mV. Both hold the row's ±5 mV.
The present 20 samples are not the same draws as those of the rows above them. The kit draws each device's
threshold in netlist order, so taking out one diode unit gives every later device, the input pair included,
another draw of the same seed. Their σ of 1.31 and 1.35 mV lies within the usual spread of a 20-sample σ
(about 16 %) of the 1.08 mV budget, which the new sizes with the 1 uA tail read on the earlier draws as 1.06
and 1.10 mV. Another 20 draws of the same circuit (`--seed 2`) read 0.95 and 0.84 mV, and the 40 samples
together give a σ of 1.14 mV fast and 1.13 mV low power, so mean ± 3σ is -3.60 to +3.25 mV fast and -3.57 to
+3.22 mV low power.

Lag on the falling ramp (`signoff sim signoff/cim_column.toml strongarm --corner C --at fast=0,1 --samples 0`,
schematic). Before is the CI run at 6d3032a, whose circuits are those of 857b05b, and now is ed7a636.

| Corner | Fast before (mV) | Fast now (mV) | Low power before (mV) | Low power now (mV) |
|---|---|---|---|---|
| tt_27C_1v80 | 3.13 | 3.10 | 3.81 | 3.80 |
| ss_n40C_1v62 | 3.12 | 2.96 | 4.16 | 4.03 |
| ff_125C_1v98 | 3.26 | 3.34 | 3.81 | 3.92 |
| sf_n40C_1v62 | 2.89 | 2.73 | 3.80 | 3.44 |
| fs_125C_1v62 | 3.49 | 3.69 | 4.28 | 4.51 |

The lag moves by 0.36 mV at most, down at sf_n40C_1v62 in the low-power range, and its worst is 4.51 mV
(fs_125C_1v62, low power) against 4.28 mV before, 0.49 mV inside the row. With B and the count of the Offset
table below (offset bench, CI run at 6d3032a), b becomes 0.630 to 0.761 count, lowest at ff_125C_1v98 in the
low-power range and highest at ss_n40C_1v62 in the fast range, and the two ranges stay within 0.04 count of
each other at every corner. 32g + b at sf_n40C_1v62 in the low-power range falls from 32.04 to 32.03. These b
values are estimates from the earlier B and the new lag, not from a conversion.

The conv bench (`signoff sim signoff/cim_column.toml conversion --corner C --at fast=F` at ed7a636, drawn core
extracted, every other block from its schematic) ran at typical in the fast range and where the lag moved most.
The codes are for 1, 16, 0, 15 and 8 products, expected 2 32 0 30 16.

| Corner and range | Codes | Conversion time (us) | Supply current (uA) |
|---|---|---|---|
| tt_27C_1v80, fast | 2 32 0 30 16 | 1.120 | 75.3 |
| sf_n40C_1v62, low power | 2 32 0 30 16 | 4.481 | 20.5 |
| tt_27C_1v80, low power | 2 32 0 30 16 | 4.480 | 21.2 |

Every code is exact, full scale included at sf_n40C_1v62 in the low-power range.

At typical the comparator's idle current is 6.37 uA fast (6.25 before) and 1.68 uA low power (1.48 before,
the larger tail). With the latch's switching, the conv bench reads 75.3 uA in the fast range at tt_27C_1v80
(72.8 uA in the CI run at 6d3032a) against at most 120 uA, and 21.2 uA in the low-power range (20.4 uA)
against at most 35 uA.

The planted fault tests/faults/comparator_pair_small.patch was drawn again on the new circuit. It still draws
the input pair at the latch pair's 4/0.5, about six times the new pair's σ. Applied to a scratch copy of
ed7a636, it reads -19.6 to +19.2 mV fast and -19.7 to +19.4 mV low power (mean ± 3σ of the 20 samples at
tt_27C_1v80), so comparator_offset misses in both ranges.

#### Failures met

- **Input pair at 32/4.** Doubling the pair's area to 128 um² raised the typical lag by 1.47 mV fast and
  1.69 mV low power, through the pair's gate charge on the ramp. The pair is now wider and shorter at 80 um².
- **Low-power lag at fs_125C_1v62.** The new sizes with the 1 uA low-power tail read 4.98 mV there (4.15 mV at
  typical). The low-power tail is now 1.2 uA.
- **Low-power offset aim.** The row's 20 draws read +4.09 mV, 0.09 mV past the ±4 mV aim, although 40 draws
  give -3.57 to +3.22 mV. A smaller σ needs more pair area, and its lag would then have to be bought back with
  more tail current in both ranges. It is not fixed.
- **Latch input pair at 6/0.5 and cascodes at 4/0.5.** A fourth attempt aimed the σ budget at 1.02 mV, so that a
  20-sample 3σ (which reads up to 1.26 times the true one) stays inside ±4 mV. The row's draws then read σ 1.39 mV
  fast and 1.32 mV low power, -4.13 to +4.21 mV at worst, and the larger latch pair's gate load raised the lag to
  4.15 mV low power at tt_27C_1v80 and 4.98 mV at fs_125C_1v62, 0.02 mV inside the lag row (`signoff sim ...
  strongarm` at tt_27C_1v80 with 20 samples and at fs_125C_1v62 with none, schematic, on a copy of ed7a636).
  It was not kept. The lag is held from both sides, by the lag row at fs_125C_1v62 low power and by full scale at
  sf_n40C_1v62 low power, where 32g + b clears 32 by 0.03 count, so area cannot be added to the latch pair and
  the input pair's area costs tail current in both ranges.

## Corner crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside
CI, by `make crossings` (`signoff run crossings/cim_column_crossings.toml`). The configuration has its own
corners and rows and reuses the column's benches and cells. The first run, at 196ea40, had the schematic core
and the circuits before the offset fixes. The second, at 8edd47a, has the drawn core (extracted) and the present
integrator, mirror, sequencer and comparator, and ended SIGNOFF OPEN with only the mirror row below missed.

| Crossing | Process | Temp (C) | Supply (V) | Res and cap | Why |
|---|---|---|---|---|---|
| ss_n40C_1v62 | ss | -40 | 1.62 | high | slow and cold, as the column's own ss corner |
| ff_125C_1v62 | ff | 125 | 1.62 | low | fast and hot at the low supply |
| ss_n40C_1v62_rc_low | ss | -40 | 1.62 | low | the low MIM gives the largest count, and cold at 1.62 V leaves the least headroom above the integrator |
| ff_125C_1v98_rc_high | ff | 125 | 1.98 | high | hot at 1.98 V puts the bitline lowest, leakage highest and the clamp nearest its least margin, and the high poly loads give the comparator its slowest preamplifier |

Each figure is the worst over both ranges and over the bench's cases. The per-crossing columns are from the
first run at 196ea40. The last column is the worst of the second run at 8edd47a, with the crossing where it
occurred.

| Block | Bench | Row | ss_n40C_1v62 | ff_125C_1v62 | ss_n40C_1v62_rc_low | ff_125C_1v98_rc_high | Met | Second run |
|---|---|---|---|---|---|---|---|---|
| column core | bitline | dvbl, at most 10 mV | 0.71 | 1.12 | 0.71 | 1.10 | yes | 1.12 (ff_125C_1v62) |
| column core | clamp_loop | phase margin, at least 55 deg | 70.5 | 67.5 | 66.0 | 71.9 | yes | 68.1 (ss_n40C_1v62_rc_low) |
| replica bias | bias_loop | phase margin, at least 55 deg | 81.5 | 80.1 | 79.0 | 81.9 | yes | 79.0 (ss_n40C_1v62_rc_low) |
| column | startup | settled, at most 10 us | 3.19 | 1.06 | 3.21 | 1.37 | yes | 3.22 (ss_n40C_1v62_rc_low) |
| strongarm | strongarm | wrong decisions, 0 | 0 | 0 | 0 | 0 | yes | 0 |
| strongarm | strongarm | latch held and sampled | yes | yes | yes | yes | yes | yes |
| strongarm | strongarm | lag fast / low power, 0 to 5 mV | 3.94 / 0.98 | 3.84 / 0.99 | 3.35 / 0.87 | 4.54 / 1.11 | yes | 4.54 (ff_125C_1v98_rc_high) |
| cascode_mirror | mirror | smallest trim step, at least 0 % | 0.49 | 1.02 | 0.49 | 1.03 | yes | 0.50 (ss_n40C_1v62) |
| cascode_mirror | mirror | ratio change from 0.67 to 1.37 V, at most 0.2 % | 8.04 | 6.03 | 8.04 | 0.39 | no | 8.06 (ss_n40C_1v62), 0.21 at best |
| integrator | integrator | peak at 16 products, at most 1.37 V | 1.174 | 1.362 | 1.299 | 1.256 | yes | 1.362 (ff_125C_1v62) |
| integrator | integrator | reset error, at most 1 mV | 0.22 | 0.02 | 0.10 | 0.01 | yes | 0.22 (ss_n40C_1v62) |
| sequencer | sequencer_tran | code for 20 strobes, exactly 20 | 20 | 20 | 20 | 20 | yes | 20 |

- The mirror row is missed at all four crossings and is listed in signoff/pending. The mirror bench holds vcp at
  vdd - 0.75 V from an ideal source, and no single vcp keeps the ratio flat over the integrator's range cold,
  or hot at 1.62 V. This is the open item "Mirror cascode bias" above. The offset work made every mirror unit
  its own instance but left the cascode bias as it was, so the second run misses the row as the first did.
  With the replica bias's own vcp, the model bench's ratio sweep (drawn core, bias and mirror, CI run at
  0970681) still moves the column-to-reference ratio by 0.37 % at ss_n40C_1v62 and 1.07 % at fs_125C_1v62
  in the fast range from 0.70 to 1.37 V, so the mirror's headroom at the top of the range sets the row, not
  the bench's bias. The model carries that change in its gain (README, Model).
- The bitline and mirror figures are DC figures of circuits without poly resistors, so the two ss crossings
  read the same.
- The integrator bench drives the capacitor from its own bench currents, so its peak does not include the
  mirror's gain at the top of the range. The column's own top at the low-MIM crossing needs the conv bench.

## Offset and gain over the corners

The code is floor(2k·g + b). We read b and g from vint in a short whole-column deck, benches/offset.sp
(bench `offset`, read by no row): three conversions of 0, 1 and 16 products with all-ones weights set by
`.ic`, the sequencer and comparator included. Each phase of vint is fitted by a straight line and the lines
are compared at the clock edges, in counts of the 16-product de-integration slope. B is the de-integration
line at the clock edge where de-integration starts, less vth, so it holds every part of the offset except
the comparator's, and g = (B(16) − B(1))/30. Its parts are:

- start: the step at the start of integration (reset release, steering and precharge, and the delay of
  the column's entry, which shows as a negative step growing with k),
- keep: the keep-alive against the cancel stack over the 16 clocks, with the cancel's own edges,
- de-integration: the step at the start of de-integration, including the delay of the ramp after the
  clock edge (sequencer and precharge pulse, 0.05 count per ns in the fast range, a quarter of that in
  the low-power range),
- leakage into vint, from benches/leakage.sp (bench `leakage`),
- the comparator's offset and lag, from the strobes of the conversions (vint at the last strobe counted
  and the first one not counted).

κ is g over the DC current ratio at the same trim. The ratio comes from benches/keepalive.sp (bench
`keepalive`), which reads the column against the reference with the gain bench's formula on the nominal
device at 0.7, 1.0 and 1.37 V, and also gives the keep-alive and cancel currents in units.

### Before

`signoff sim signoff/cim_column.toml offset --corner C --at fast=F` on the circuits of 6f270ab (cancel for
14 clocks, trim 7), schematic.

| Corner | Range | Start | Keep | De-integration | B | g |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | fast | +0.25 | 0.26 | +0.18 | 0.68 | 0.9827 |
| tt_27C_1v80 | low power | +0.23 | 0.25 | +0.16 | 0.64 | 0.9820 |
| sf_n40C_1v62 | fast | +0.37 | 0.23 | +0.15 | 0.75 | 0.9752 |
| fs_125C_1v62 | low power | −0.04 | −0.05 | +0.08 | −0.01 | 0.9859 |

At sf_n40C_1v62 fast the strobe 5.8 mV below vth was still counted for one product, and the code read 3.

### Causes and fixes

- **Column dump level.** The column dump sat one lvt VSG above vth: 0.32 V above it at tt with one
  product and 0.45 V with 16 (integrator bench, fast=1), more when cold, and 0.08 V below it at fs, 125 C,
  low power with the keep-alive alone (operating point of the leakage deck). Make-before-break then
  shared the col and dump charge with vint. The integrator bench with the follower's gate moved by
  ±0.2 V gave 0.43 count per volt at tt, so the start step ran from +0.37 count (sf, −40 C) to −0.04
  (fs, 125 C). Fix:
  each steered node (col, ref, can) is now pulled to vth by an lvt switch for a 0.9 ns pulse before it
  joins vint, and leaves vint break-before-make, so the dump levels no longer reach vint. The start step is
  now −0.06 to +0.03 count everywhere.
- **Reference and cancel dump level.** dump_n sits one VGS below vdd, 0.9 to 1.5 V over the corners. The
  reference joining vint at de-integration brought 0.15 to 0.18 count, more at 1.98 V. Fixed by the same
  precharge.
- **Keep-alive weak when hot.** The trim-gate switches of the mirror (pfet_01v8, L = 0.15, off with
  VSG = 0) leaked about 35 nA at fs, 125 C into the mirror input, so the column delivered 0.853 units at
  zero products in the low-power range (`keepalive` bench, fs_125C_1v62, fast=0), and the keep-alive
  against the cancel gave −0.05 count in place of +0.25. Fix: those switches are 0.42/1 (1.012 units).
- **Mirror ratio at the skewed corners.** The kit shifts each corner's threshold by a factor that depends
  on the instance width (0.028·7/w in delvto). Fingered main devices (w = 28.8 and 31.2 um) and single
  2.4 um trim units therefore moved apart: at trim 7 the mirror bench read 0.9913 at sf, −40 C with vcp at
  its in-circuit 0.64 V, against 1.0005 at tt, and 1.0067 at fs, 125 C. Fix: every main unit is its own
  2.4/0.5 instance, like the trim units. Trim 7 then reads 0.9996 (sf), 1.0005 (tt), 1.0008 (fs) and
  1.0011 (ff), mirror bench, fast=1.
- **Leakage into vint is small.** `leakage` bench at fs_125C_1v62, fast=0: +22 pA at 0.70 V and +20 pA
  at 1.00 V (n-well junctions against the lvt NMOS junctions), −0.74 nA at 1.37 V, where the column PMOS
  conducts below threshold with VSG = vint − vdd = −0.25 V. Even if the worst of them lasted a whole
  low-power conversion it would be 0.02 count. At ff_125C_1v98 the worst is +22 pA, at tt −5 pA.
- **Gain deficit κ.** κ is about 0.984 at tt and was not removed. The col node (about 110 fF of mirror
  cascode drain, steering and wiring) and the cancel node (about 35 fF) ride up with vint and leave it
  with their charge, 1.6 % of the signal. The mirror's output resistance costs under 0.1 % over the
  ramp (`keepalive` bench, 0.7 against 1.37 V). Since the trim stops at the first setting where
  32g + b reaches 32, the offset sets where the trimmed ratio lands, (1 − b/32)/κ.
- **Cancel clocks.** With the precharge in place B fell to 0.37 (14 cancel clocks). Trim 7 then read
  31 and trim 8 read 32 at tt fast (offset bench), and at trim 8 the typical (1 − b/32)/κ came to 1.000
  to 1.003, at the edge of its band. With 13 clocks (B = 0.41 to 0.53) trim 7 read 32 at tt fast by
  only 0.03 count, and the conv bench at tt_27C_1v80, fast=0 read 29 for 15 products and 31 for 16. The
  low-power range's offset is lower than the fast range's by the fast range's ramp delay and comparator
  lag, so a trim that only just reads 32 in the fast range leaves the low-power sums short. The
  sequencer now runs the cancel for 12 clocks (from the third integration clock), a quarter count more
  offset than 14.
- **Short reference pulse.** A reference precharge pulse of two short inverters, meant to take the ramp
  delay off the fast range, left the reference node above vth and raised the de-integration step from
  0.116 to 0.135 count at tt fast. The reference pulse is long again.

### After

`signoff sim signoff/cim_column.toml offset --corner C --at fast=F` and `signoff sim
signoff/cim_column.toml conv --corner C --at fast=F` at the commit that carries this section (cancel for
12 clocks, trim 7), schematic. Start, keep, de-integration and B are in counts at zero products. κ is g
over the DC ratio of the `keepalive` bench at 1.0 V at the same corner and range. The offset bench's codes
are for 0, 1 and 16 products, the conv bench's for 1, 16, 0, 15 and 8 (expected 2 32 0 30 16).

| Corner | Range | Start | Keep | De-integration | B | g | κ | Offset bench | Conv bench |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | fast | −0.03 | 0.51 | +0.11 | 0.59 | 0.9835 | 0.9838 | 0 2 32 | 2 32 0 30 16 |
| tt_27C_1v80 | low power | −0.02 | 0.50 | +0.06 | 0.53 | 0.9833 | 0.9834 | 0 2 32 | 2 32 0 30 16 |
| ss_n40C_1v62 | fast | +0.02 | 0.50 | +0.13 | 0.66 | 0.9899 | 0.9911 | 0 3 32 | 3 32 0 30 16 |
| ss_n40C_1v62 | low power | +0.01 | 0.50 | +0.05 | 0.56 | 0.9863 | 0.9884 | 0 2 32 | not run in time |
| ff_125C_1v98 | fast | −0.05 | 0.51 | +0.13 | 0.59 | 0.9834 | 0.9829 | 0 2 32 | 2 32 0 30 16 |
| ff_125C_1v98 | low power | −0.04 | 0.51 | +0.08 | 0.54 | 0.9839 | 0.9823 | 0 2 32 | not run in time |
| sf_n40C_1v62 | fast | −0.02 | 0.50 | +0.13 | 0.61 | 0.9832 | 0.9847 | 0 3 32 | 3 32 0 30 16 |
| sf_n40C_1v62 | low power | −0.02 | 0.50 | +0.05 | 0.53 | 0.9819 | 0.9844 | 0 2 31 | 2 31 0 30 16 |
| fs_125C_1v62 | fast | −0.06 | 0.51 | +0.15 | 0.60 | 0.9821 | 0.9823 | 0 2 32 | 2 32 0 30 16 |
| fs_125C_1v62 | low power | −0.05 | 0.50 | +0.07 | 0.52 | 0.9842 | 0.9841 | 0 2 32 | 2 32 0 30 16 |

Leakage adds at most 0.02 count (above). The comparator is the remaining part, marked here as today's
circuit. Its lag on the falling ramp is bounded by the strobes of these runs and the earlier ones: a strobe
counted below vth gives the lower bound, one not counted the upper bound.

| Corner (fast range) | Lag, today's comparator (mV) | In counts |
|---|---|---|
| tt_27C_1v80 | 0.9 to 3.2 | 0.05 to 0.17 |
| ss_n40C_1v62 | 6.3 to 7.9 (third strobe) | 0.37 to 0.46 |
| sf_n40C_1v62 | 10.6 to 12.0 (third strobe), 13.6 to 15.3 (33rd strobe) | 0.56 to 0.80 |
| ff_125C_1v98, fs_125C_1v62 | under 2.3, at least 1.6 at fs | under 0.12 |

In the low-power range the ramp is four times slower. No strobe below vth was counted there, and where a
strobe came close (tt, ff, sf, fs) the lag is under 3.1 mV (0.14 count). So the effective offset b = B + lag lies within 0.05 to
0.75 count at every corner in the low-power range (0.52 to 0.56 plus at most 0.14 where it was bounded). At the warm corners in
the fast range it is 0.59 to 0.60 plus a lag of 0.05 to 0.17 at tt, so up to 0.77 if tt's lag sits at its
upper bound. When cold in the fast range today's comparator takes it to 1.0 to 1.1 (ss) and 1.2 to 1.4
(sf), and one product reads 3 there. This is the comparator's lag, not a part of
B, and it is the open item for the comparator's redesign: with B as it is now, a lag of at most 0.09 count
(1.5 mV on the fast ramp at ss, where a count is 17 mV) at every corner keeps b inside the window.

At typical b = 0.64 to 0.76 (B = 0.59 plus the lag) and κ = 0.9838, so (1 − b/32)/κ = 0.992 to 0.996,
inside 0.990 to 1.000. Trim 7 stays the lowest setting that reads 32 for 16 products at tt_27C_1v80 fast: B(16) is 32.10 at
trim 7, and one trim step moves it by 0.35 count (mirror bench steps of 1.08 to 1.09 %), so trim 6 reads
31.75 plus a lag of at most 0.17.

g is 0.9819 to 0.9842 at every corner and range except ss_n40C_1v62 fast, where it is 0.9899 (+0.65 %
against typical) and ss low power 0.9863 (+0.28 %). The DC ratio there is 0.9988, so the excess is in
κ. About 0.2 % of it is the MIM capacitor, which is high at that corner (a count of 17.05 mV), so the
col and cancel nodes take a smaller share. The rest is a step at the end of a full-scale integration
that grows with vint (0.32 count at 16 products against 0.12 at one). It is there in the integrator bench
too (0.10 count more at 16 products than at one, against 0.02 at tt) and did not go away with half-size
dummy switches on vint, which moved every corner alike. Its cause is still open.

### With the present comparator

The comparator was rebuilt at the same time (Comparator bias, offset and lag), and its lag no longer follows
the corner. The effective offset b is B from the table above plus the lag of that section's table in counts
(the count is 17.05 mV at ss_n40C_1v62, where the MIM is high, and taken as 20 mV elsewhere). Codes are from
`signoff run signoff/cim_column.toml` at c03f0cc, with the extracted core, for 1, 16, 0, 15 and 8 products,
and the pattern codes of the low-power range at the four outer corners from `signoff sim
signoff/cim_column.toml pattern --corner C --at fast=0` at c03f0cc.

| Corner | b fast | b low power | Conv fast | Conv low power |
|---|---|---|---|---|
| tt_27C_1v80 | 0.78 | 0.58 | 2 32 0 30 16 | 2 32 0 30 16 |
| ss_n40C_1v62 | 0.89 | 0.62 | 2 32 0 30 16 | 2 32 0 30 16 |
| ff_125C_1v98 | 0.78 | 0.59 | 2 32 0 30 16 | 2 32 0 30 16 |
| sf_n40C_1v62 | 0.79 | 0.57 | 2 32 0 30 16 | 2 31 0 30 16 |
| fs_125C_1v62 | 0.82 | 0.58 | 2 32 0 30 16 | 2 32 0 30 16 |

Every code below full scale of the conv and pattern benches is exact at every corner in both ranges, and full
scale reads 31 only at sf_n40C_1v62 in the low-power range, where g is 0.9819 and 32g + b is 31.99. The
spread of b over the corners is now 0.12 count in the fast range and 0.05 in the low-power range, but the fast
range sits 0.03 to 0.14 count above the 0.75 we aimed for, because the new comparator's lag is a steady
3.6 to 4.3 mV (0.18 to 0.23 count) on the fast ramp. With g near 0.984 a sum of k products still reads 2k
for any b between 0.48 and 1.03, so no code moves. We did not take the fast range's offset down, because
the cancel stack cannot tell the ranges apart and a shorter cancel would take the low-power range to 0.45,
where 15 products read 29 (the 13-clock case above). At typical b = 0.78 and κ = 0.9838 give
(1 − b/32)/κ = 0.992, inside 0.990 to 1.000.

### Open

- The effective offset in the fast range, 0.78 to 0.89 count against the 0.05 to 0.75 we aimed for (above).
- g at ss_n40C_1v62 fast, 0.15 % outside the ±0.5 % band.
- κ itself: the col and cancel nodes' 1.6 % stays, and the offset places the trim around it. A smaller
  col node (the mirror cascode drain is most of it) would let the offset come down by the same share.
- The integrator bench's injection figures now include the delay of the precharge pulse (the column enters
  vint 0.9 to 1.5 ns after int_en), so they read as timing plus charge, and the offset bench splits them.

## Model and trim

The model (model/column.py) takes every part of 2k·g + b from the block decks listed in the README (Model),
simulated by the model and trim benches at the run's corner, range and mismatch sample. The whole-column
transistor run of the model bench converts 0, 8 and 16 products at trim 7 with the weights set as latch
states.

### Block figures at typical

`signoff sim signoff/cim_column.toml model --corner C --at fast=F` on the tree committed as 0970681, drawn
core extracted, every other block from its schematic. κ is the model's, b and g at trim 7.

| Corner | Range | κ | g | b | Model codes 0 8 16 | Transistor codes | INL at the model's trim |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | fast | 0.9868 | 0.9864 | 0.743 | 0 16 32 | 0 16 32 | 0.24 (trim 7) |
| fs_125C_1v62 | fast | 0.9822 | 0.9806 | 0.786 | 0 16 32 | 0 16 32 | 0.33 (trim 7) |
| ff_125C_1v98 | fast | 0.9847 | 0.9851 | 0.735 | 0 16 32 | 0 16 32 | 0.24 (trim 7) |
| ss_n40C_1v62 | low power | 0.9903 | 0.9883 | 0.587 | 0 16 32 | 0 16 32 | 0.65 (trim 6) |
| sf_n40C_1v62 | low power | 0.9878 | 0.9852 | 0.576 | 0 16 32 | 0 16 31 | 0.76 (trim 6) |

The model's b follows the offset table above to within 0.04 count in the fast range (0.78 and 0.82 at tt and
fs). Its κ runs 0.3 % above the offset bench's at typical (0.9868 against 0.9838), so at sf_n40C_1v62 in the
low-power range, where the transistors read 31 for 16 products with 32g + b at 31.99, the model reads 32. The
clamp and mirror noise over the integration window is a .noise estimate of 0.022 to 0.025 count rms.

The INL row (a stretch row) is missed at the cold corners in the low-power range. There the model's trim,
found in the fast range of the same corner, is one step lower than at typical, and the low-power range's
smaller offset leaves 2k·g + b for 16 products 0.65 to 0.76 count below the middle of its bin.

### Trim

`signoff sim signoff/cim_column.toml trim --corner tt_27C_1v80 --at fast=0,1 --samples 20` on the same tree,
and the trim bench of `bash .ci/run` at 0970681 and 39660dc, read alike: the model's setting ran from 4 to 9 over the 20
samples. The transistor ratio error at that setting was −1.10 to +0.15 % in the fast range and −1.40 to
+0.63 % in the low-power range, and the worst mean ± 3σ was −1.76 % (low power) against the ±2 % limit. The
model puts (1 − b/32)/κ at 0.990 at typical, at the low edge of its band, so the trimmed ratio sits below 1
on average (−0.47 % in the fast range) and the low side holds the smaller margin.

### Records

`make records` (python3 -m model.records) on the block figures of the run at 39660dc (model bench at every
corner and range, 20-sample gain, comparator and trim benches, drift bench), seed 20261225, model only:

- Code error over 1,000 draws at each corner in both ranges, each draw one part with its ratio (σ 1.60 %) and
  comparator (σ 1.0 mV) offsets, trimmed on the model at typical in the fast range, its ratio offset scaled as
  1/T at the other corners, and noise drawn for each conversion from the .noise estimate. Every part at every
  corner reads every one of 0, 1, 8, 15 and 16 products within one count. The share of parts that read all
  five exactly is 62 to 99 % in the fast range and 34 to 65 % in the low-power range. The misses are the full
  scale, where a trim that only just reads 32 in the fast range is up to about 0.2 count short in the low-power
  range, whose offset is smaller by the comparator's fast-ramp lag.
- Transfer and INL of all 17 sums at the model's trim of each corner: exact at every corner in the fast
  range (INL 0.24 to 0.45 count) and at tt, ff and fs in the low-power range (0.41 to 0.45). At ss_n40C_1v62
  and sf_n40C_1v62 in the low-power range the fast-range trim is 6, and 13 to 16 products (ss) or 12 to 16
  (sf) read one count low, INL 0.65 and 0.76. This is the stretch row's miss.
- Gain drift from −40 to 125 C at fixed trim: +0.06 to +0.36 % on the nominal devices (drift bench), and the
  mismatch part of the 20 gain-bench samples adds −1.22 to +1.52 %, so the worst sample drifts +1.88 %
  against the stretch row's ±1 %, which runs the nominal devices only (design review, C6).

### Failures met

- **The conv deck ran twice.** ngspice in batch mode runs the netlist's analysis again after the control
  section when the deck has .meas lines, so every conv run simulated its transient twice with the same
  result (740 s at tt_27C_1v80 fast in the run at c03f0cc, two "Doing analysis" lines in its log). The
  deck now ends its control section with quit, and the same run took 313 s.
- **κ from a twin mirror.** The first model integrator deck read the column's DC current from a second mirror
  fed like the first. In a mismatch sample the twins differ by the mirror's own mismatch (σ about 1.7 %),
  so one sample read κ = 1.0036, the trim stopped at setting 5 and the ratio there was −2.1 %. The deck now
  reads the DC currents of the same mirror, reference and cancel stacks as they flow into their dump
  nodes just before integration.
- **κ from stand-ins.** With the integrator bench's stand-in column (a PMOS cascode with vcp held at
  vdd − 0.75 V) κ came to 0.943 at fs_125C_1v62 fast, where the transistors give about 0.982, because the
  stand-in's cascode leaves saturation near the top of the ramp at that bias. The deck now drives the
  integrator from the drawn core, the replica bias and the mirror.
- **A slow ratio sweep.** The first sweep re-parsed the deck for every point and took 175 s for 64
  points. It now alters the sources in place, runs KLU and reads each trim at 16 cells only (the keep-alive
  scales with the same legs), 22 s for 22 points.
- **CI over 45 minutes.** With the model and trim benches in, CI took 41.4 minutes at 0970681 and 46.1 at
  7ca1852 on the same benches, the trim bench alone 60 CPU-minutes. The model benches now run the
  comparator's two threshold searches without its decision cases and 3 mV check, and the trim bench reads
  the low-power ratio at its one setting (benches/ratio_setting.sp) in place of a 22-point sweep. Every
  model and trim figure read the same, and CI took 40.2 minutes at 39660dc, the trim bench 40 CPU-minutes.

## Offset in both ranges

The trim is found in the fast range and serves both, so the conversion's offset b must be the same in both
ranges. Before this change b was 0.78 to 0.89 count in the fast range and 0.57 to 0.62 in the low-power
range (With the present comparator, above), and 16 products read 31 at sf_n40C_1v62 in the low-power range.
Most of the difference was the comparator's lag on the falling ramp. Its preamplifier's time constant was
about 4 ns in both ranges, a fifth of a fast clock but a twentieth of a low-power one. The reference also
starts its ramp about 2 ns after the clock edge, which adds about 0.06 count more in the fast range.

### Comparator that follows the range

The comparator has a range pin. In the low-power range five more 1/4 diode units share the bias unit's
0.5 uA with the first, so the twelve tail units carry a sixth of their fast-range current (1 uA against
6 uA). Each preamplifier load is five 90 kOhm res_high_po units in series, and a PMOS switch shorts the four
at vdd in the fast range. The drop is 0.27 V in the fast range and 0.23 V in the low-power range, so the gain
stays near 8 in both. The time constant of op and on grows about five times in the low-power range, and with
it the lag in counts, by a little more than the reference's late start adds in the fast range. The low-power
tail has since become a fifth of the fast-range tail (Input offset in both ranges, above).

`signoff sim signoff/cim_column.toml strongarm --corner tt_27C_1v80 --at fast=0,1 --samples 0` on variants
of the loads (schematic, lag in mV, searches with a 50 ps step):

| Load unit | Units in the low-power range | Lag fast | Lag low power |
|---|---|---|---|
| 150 kOhm, one load in both ranges (before) | 1 | 3.83 | 0.99 |
| 115 kOhm | 6 | 3.37 | 5.57 |
| 100 kOhm | 6 | 3.25 | 4.86 |
| 100 kOhm | 5 | 3.25 | 4.16 |
| 90 kOhm | 6 | 3.13 | 4.39 |
| 90 kOhm (chosen) | 5 | 3.13 | 3.81 |
| 80 kOhm | 5 | 3.01 | 3.57 |

The fast lag falls only 0.12 mV for each 10 kOhm, so about 2 mV of it comes from the latch and not from the
loads. Six units in the low-power range would give the longest lag in counts there, but the lag runs about
12 % above typical at fs_125C_1v62 and would come within a few tenths of a millivolt of the 5 mV of our own
comparator_lag row. Five units keep it below 4.5 mV there.

### Cancel window

With the new comparator and the cancel stack's 12 clocks, b would have risen to about 0.75 in both ranges
and 0.85 at ss_n40C_1v62. A 13-clock cancel (an eighth of a count less) was tried first. It put b at 0.56 to
0.70 in both ranges, but full scale read 31 at sf_n40C_1v62 in the low-power range, where the conversion gain
at trim 7 is lowest (g = 0.9809, so 32g + b needs b above 0.61), and the fast range at ff_125C_1v98 read 32
only because its 32nd strobe came 3.04 mV below vth with a lag of about 3.0 mV. The window now ends on the
falling edge in the middle of the fifteenth integration clock, 12.5 clocks, through a falling-edge flop in
the sequencer whose output cuts can_en. A range-dependent window (13 clocks fast, 12.5 low power) was
built and run as well. It fixed the low-power full scale but left the ff_125C_1v98 fast margin at zero.

### Offset table

Start, keep, de-integration, B and g come from `signoff sim signoff/cim_column.toml offset --corner C --at
fast=F` on the circuits of the CI run at 6d3032a (the offset deck reads B with the comparator left out, as in
the tables above). The low-power rows ran with a sequencer that cut the window to 12.5 clocks in the low-power
range alone, which is the same window there. The lag from the strongarm bench of that CI run, and the codes from its conv bench (sums 1,
16, 0, 15 and 8, expected 2 32 0 30 16), drawn core extracted and every other block from its schematic. b is
B plus the lag in counts. Strobe 32 is vint less vth at the 32nd strobe of the 16-product conversion, which
counts while it lies above minus the lag.

| Corner | Range | Start | Keep | De-integration | B | g | Count (mV) | Lag (mV) | b | 32g + b | Strobe 32 (mV) | Conv codes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | fast | -0.03 | 0.43 | +0.11 | 0.51 | 0.9833 | 19.5 | 3.13 | 0.67 | 32.14 | +0.1 | 2 32 0 30 16 |
| tt_27C_1v80 | low power | -0.03 | 0.42 | +0.05 | 0.45 | 0.9830 | 19.6 | 3.81 | 0.65 | 32.1 | -1.4 | 2 32 0 30 16 |
| ss_n40C_1v62 | fast | +0.02 | 0.43 | +0.14 | 0.59 | 0.9895 | 17.3 | 3.12 | 0.77 | 32.44 | +5.0 | 2 32 0 30 16 |
| ss_n40C_1v62 | low power | +0.02 | 0.43 | +0.05 | 0.49 | 0.9855 | 17.4 | 4.16 | 0.73 | 32.27 | +1.0 | 2 32 0 30 16 |
| ff_125C_1v98 | fast | -0.05 | 0.44 | +0.13 | 0.52 | 0.9808 | 22.2 | 3.26 | 0.66 | 32.05 | -1.6 | 2 32 0 30 16 |
| ff_125C_1v98 | low power | -0.04 | 0.43 | +0.08 | 0.46 | 0.9819 | 23.0 | 3.81 | 0.63 | 32.05 | -2.3 | 2 32 0 30 16 |
| sf_n40C_1v62 | fast | -0.03 | 0.43 | +0.13 | 0.53 | 0.9825 | 19.3 | 2.89 | 0.68 | 32.12 | +0.3 | 2 32 0 30 16 |
| sf_n40C_1v62 | low power | -0.02 | 0.42 | +0.05 | 0.46 | 0.9809 | 19.5 | 3.8 | 0.65 | 32.04 | -2.4 | 2 32 0 30 16 |
| fs_125C_1v62 | fast | -0.05 | 0.44 | +0.14 | 0.53 | 0.9816 | 19.5 | 3.49 | 0.71 | 32.12 | -0.4 | 2 32 0 30 16 |
| fs_125C_1v62 | low power | -0.05 | 0.43 | +0.07 | 0.45 | 0.9836 | 20.4 | 4.28 | 0.66 | 32.14 | -0.9 | 2 32 0 30 16 |

Every code of the conv bench reads exactly at every corner in both ranges, full scale included, and so does
every code of the pattern bench. b lies within 0.02 to 0.05 count of the other range at each corner, and
within 0.63 to 0.77 count. It passes 0.75 at ss_n40C_1v62 in the fast range, where B is highest (the slow
reference start) and the MIM is high, so a count is only 17.3 mV and the lag weighs most in counts. The
lowest 32g + b is 32.04 (sf_n40C_1v62, low power), so full scale holds there by 0.04 count, and a cancel
shorter by another half clock to take ss fast under 0.75 would give that back. Before this change b was 0.78 to
0.89 fast and 0.57 to 0.62 low power, and full scale read 31 at sf_n40C_1v62 low power.

At typical b is 0.67 fast, and with κ = 0.9838 (After, above) (1 − b/32)/κ = 0.995, the middle of the 0.990
to 1.000 band. The model reads b = 0.65 and κ = 0.9868 at typical in the fast range, and its trim stays at 7
there. The trimmed ratio error over 20 samples is −1.34 to +0.95 % (mean ± 3σ, low power), against −1.76 to
+0.88 % before.

The model's INL (a stretch row) is 0.19 to 0.43 count at every corner in both ranges except ss_n40C_1v62 in
the low-power range, 0.53. There the model finds trim 6 in the fast range, because g at ss is 0.6 % above
typical, and at trim 6 the sum of 16 products sits 0.53 count below the middle of its bin. The transistors
at trim 7 read 32 there. The runs that recorded it: 0.76 at sf_n40C_1v62 low power with the earlier
comparator and the 12-clock cancel (CI run at 39660dc), 0.75 there with the same circuits and the present
benches (run on a copy of 06ef602, Simulation time below), and 0.53 at ss_n40C_1v62 low power with the present
comparator and cancel (CI runs at 2c76809 and 6d3032a). Its cause is the trim that the model finds at ss. Meeting
it would need a larger b at ss in the low-power range, and ss fast already sits above 0.75.

Our own comparator_offset row holds with little room: −4.95 to +3.99 mV (mean ± 3σ of 20 samples) against
±5 mV. The loads of 90 kOhm give the preamplifier a gain near 8 in place of 12, so the latch's own offset
weighs more. Longer loads would raise the lag and b at ss fast with it.

### Offset table on the present comparator

Taken again with the comparator of larger pairs (Input offset in both ranges, above). Start, keep,
de-integration, B and the count come from `signoff sim signoff/cim_column.toml offset --corner C --at
fast=0,1` on the tree of e1d3a9f, drawn core extracted and every other block from its schematic. That tree
still held the activation latches, which the offset deck's steady activations do not exercise. The lag is
the strongarm bench's at each corner (schematic), b is B plus the lag in counts, and the model's b and g at
trim 7 and the conv codes (sums 1, 16, 0, 15 and 8) come from the conv bench of the CI run at 8a2566e.

| Corner | Range | Start | Keep | De-integration | B | Count (mV) | Lag (mV) | b | Model b | Model g | Conv codes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | fast | -0.03 | 0.43 | +0.11 | 0.51 | 19.5 | 3.10 | 0.67 | 0.64 | 0.9864 | 2 32 0 30 16 |
| tt_27C_1v80 | low power | -0.02 | 0.42 | +0.05 | 0.45 | 19.6 | 3.80 | 0.65 | 0.65 | 0.9852 | 2 32 0 30 16 |
| ss_n40C_1v62 | fast | +0.02 | 0.43 | +0.13 | 0.59 | 17.3 | 2.96 | 0.76 | 0.69 | 0.9925 | 2 32 0 30 16 |
| ss_n40C_1v62 | low power | +0.02 | 0.43 | +0.05 | 0.49 | 17.4 | 4.03 | 0.72 | 0.70 | 0.9883 | 2 32 0 30 16 |
| ff_125C_1v98 | fast | -0.05 | 0.44 | +0.13 | 0.51 | 22.2 | 3.34 | 0.66 | 0.65 | 0.9850 | 2 32 0 30 16 |
| ff_125C_1v98 | low power | -0.04 | 0.43 | +0.08 | 0.46 | 22.9 | 3.92 | 0.63 | 0.63 | 0.9848 | 2 32 0 30 16 |
| sf_n40C_1v62 | fast | -0.03 | 0.43 | +0.13 | 0.54 | 19.2 | 2.73 | 0.68 | 0.67 | 0.9886 | 2 32 0 30 16 |
| sf_n40C_1v62 | low power | -0.02 | 0.42 | +0.05 | 0.46 | 19.4 | 3.44 | 0.63 | 0.65 | 0.9852 | 2 32 0 30 16 |
| fs_125C_1v62 | fast | -0.05 | 0.44 | +0.14 | 0.53 | 19.4 | 3.69 | 0.72 | 0.69 | 0.9808 | 2 32 0 30 16 |
| fs_125C_1v62 | low power | -0.05 | 0.43 | +0.07 | 0.46 | 20.2 | 4.51 | 0.68 | 0.67 | 0.9838 | 2 32 0 30 16 |

Every conv code reads exactly at every corner in both ranges, full scale included. b lies within 0.63 to
0.76 count and within 0.05 count of the other range at every corner, and the model's b follows it within
0.07 count (ss_n40C_1v62 fast, where the model's κ is highest). It passes 0.75 at ss_n40C_1v62 in the fast
range, as before. The model's g rises 0.4 to 0.8 % at the cold corners, which is why its trim there is 6
(conv bench, trim = 6 at ss_n40C_1v62 in both ranges) and why the model's INL reads 0.53 count at
ss_n40C_1v62 in the low-power range, the stretch row's one miss.

### Records

`make records` on the block figures of the CI run at 6d3032a, seed 20261225, model only. Over 1,000 mismatch
draws at each corner in both ranges (ratio σ 1.60 %, comparator σ 1.49 mV, each draw trimmed on the model at
typical in the fast range), every part reads every one of 0, 1, 8, 15 and 16 products within one count. Between
588 and 985 of the 1,000 parts read all five exactly in the fast range and between 763 and 937 in the
low-power range, against 34 to 65 % there before, because the fast-range trim now fits the low-power range as well.
The transfer of all 17 sums at the model's trim of each corner is exact everywhere but at ss_n40C_1v62 in the
low-power range, where 16 products read 31 at the model's trim 6 (the stretch row above). The drift of the
trimmed samples is unchanged (+1.88 % at worst, the same gain and drift benches).

### Energy of a conversion

benches/energy.sp (`make energy`) runs the conv sequence with the column's blocks instanced one by one at the
top of the deck, each on its own 0 V probe from vdd, and integrates each probe's current over the full-scale
conversion, from the clock edge that samples its start to done. `signoff sim signoff/cim_column.toml energy
--corner tt_27C_1v80 --at fast=0,1` on the circuits of 6d3032a (drawn core extracted, every other block from
its schematic), in pJ:

| Block | Fast before | Fast now | Low power before | Low power now |
|---|---|---|---|---|
| cascode_mirror | 69 | 69.1 | 69 | 69.2 |
| sequencer | 26 | 26.8 | 26 | 26.7 |
| replica_bias | 21 | 21.3 | 31 | 30.6 |
| strongarm | 18 | 18.5 | 57 | 17.8 |
| integrator | 8.5 | 8.5 | 8.5 | 8.5 |
| column_core | 3 | 3.0 | 12 | 12.1 |
| write_driver | 0 | 0.0 | 0 | 0.0 |
| whole column (vsup) | 146 | 146.8 | 203 | 164.7 |

The before columns are the split of the column before this work, read the same way. The comparator that follows
the range takes 39 pJ off the low-power conversion. The falling-edge flop of the cancel window adds 0.7 pJ to
the sequencer.

The low-power conversion stays 15 pJ above the 150 pJ we aimed for. What is left:

- The mirror's 69 pJ is the signal itself, 17 units into the mirror and out of it for the whole conversion, and
  it flows into the dump outside integration so that no loop restarts at a phase edge.
- The sequencer's 27 pJ is 0.47 pJ a clock, nearly all of it the internal clock inverters of its 19 flip-flops.
  It is the same in both ranges because a conversion has the same number of clocks. Gating the clock of the
  idle counter bits would save about 5 pJ less the gate's own, and the clock gate belongs to the standby work.
- The replica bias draws the 1 uA of iref, the 2 uA of the eight bias stacks, and 0.75 uA for the two cascode
  biases, 31 pJ in all.
- The three clamp amplifiers in column_core draw 1.5 uA in both ranges (12 pJ). Their bias is held equal in
  both ranges so that the range does not move the bitline (design review, R1).
- The comparator keeps 0.5 uA in its bias unit and 1 uA in its tail, about 12 pJ, and its latch about 6 pJ.
  A lower tail would need longer loads, and the low-power lag would then pass the 5 mV of our own row.


With the larger comparator pairs and the activation latches, the same bench at f80bbba (`signoff sim
signoff/cim_column.toml energy --corner tt_27C_1v80 --at fast=0,1`, drawn core extracted) reads 153.0 pJ fast
and 172.3 pJ low power: comparator 23.0 and 23.8 pJ, sequencer 27.7 and 27.8 pJ, every other block within
0.1 pJ of the table.
### Simulation time

CI must pass on a 2-core machine within its 120 minutes, so all of it is held within 200 CPU-minutes. The
levers, each checked against the figures it could move:

- **Largest step.** `.tran 2n` gave every whole-column deck a largest step of 2 ns, a fortieth of a
  low-power clock. The conv, pattern and model decks now give an eighth of a clock as the largest step. In
  the low-power range this took the conv deck from 22,525 time points to 12,268 at tt_27C_1v80, but each
  point then needs more Newton iterations, so the run fell only from 409 s to 338 s. In the fast range the
  edges set the step, and the largest step changes little.
- **Slots.** Each conversion's slot was 60 clocks. It is now the conversion's own length plus two clocks
  (c + 28 for code c), 242 clocks in place of 306 for the conv deck in the fast range. The clocks taken out
  were idle ones, the cheapest of the run.
- **Comparator searches.** The strongarm bench's threshold searches ran with a 50 ps step. They now run
  with 0.1 ns, which reads every threshold as 50 ps does (lag, offset and 3 mV check to four digits at the
  corner-ranges tried, on both comparators). 0.5 ns and 0.2 ns were tried first and dropped (Failures met,
  below). The decision cases run with a 50 ps step in place of 10 ps, which keeps the delays
  within 1.1 % at tt_27C_1v80.
- **Mismatch samples of the comparator.** A mismatch sample of the strongarm bench now runs the static search
  alone, because the offset row is all that reads its samples. A sample takes 3 s in place of about 40 s,
  and so does each sample of the planted comparator fault.
- **Model integrator deck.** It ran an operating point before each transient, which ran its own. The first is
  gone, and the largest step is an eighth of a clock in place of a fortieth. b read 32.1082 and 2.52703 in
  place of 32.1081 and 2.5269 counts, κ the same to five digits.
- **Ratio decks.** Direct Newton never converges on the ratio fixture, so the operating points start with gmin
  stepping (`noopiter`), 15 s in place of 18 s for the 22 points, with the same currents to six digits.
- **Start-up deck.** It ran 30 us. The slowest settling over the corners is 3.4 us, so it now runs 15 us.

CPU time, summed from the start and end of each run of a bench (one ngspice a core, so close to its CPU time).
Before: `signoff run signoff/cim_column.toml -j 8` on a clean tree of 06ef602, which shared the machine with
other runs for most of its 47 minutes, so its runs read about a fifth above their CPU time (332 summed
against 271.5 CPU-minutes of user and system time for the whole run). After: the CI run at 6d3032a on a clean
clone, 31 minutes on 8 cores with nothing else running.

| Bench | Runs | Before (min) | After (min) |
|---|---|---|---|
| conv | 10 | 67.7 | 59.5 |
| model | 10 | 100.6 | 43.8 |
| pattern | 6 | 40.1 | 36.4 |
| trim | 40 | 61.3 | 28.3 |
| bitline | 10 | 6.7 | 7.3 |
| strongarm | 30 | 26.0 | 7.0 |
| clamp_loop | 10 | 5.7 | 6.5 |
| gain | 40 | 6.7 | 6.4 |
| startup | 10 | 11.4 | 3.5 |
| drift, bias_loop, flow, logic | 22 | 6.2 | 3.6 |
| spec checks of the column | | 332.4 | 202.1 |
| whole run of .ci/run, CPU time | | | 216.7 |

The whole of CI took 216.7 CPU-minutes at 6d3032a, printed by .ci/run, against the 200 aimed for, and 208.1 in a
second clean-clone run of the same benches at 4dd5ea9 (docs and plots only), so runs of one tree spread by
about 4 %. The earlier
attempts: 230.8 CPU-minutes for the column's configuration alone with these benches on the circuits of 06ef602
(shared machine), and 222.2 for the column's configuration alone at 2c76809 (the CI run that stopped at the
comparator search). The whole-column decks (conv, pattern and the model's transistor run) take about 130 of
the 217, and in each of their runs about 18 s of CPU goes into parsing the sequencer's 86 kit cells. Two
changes of the locked limits would bring the whole to about 174, under 200 but without the 40 CPU-minutes
kept for the standby and mode decks:

- model_agreement read from the conv bench's own conversions of 0, 8 and 16 products, which the model bench
  converts again at the same corner, range and trim. Its transistor run is about 3 CPU-minutes of each model
  run, about 30 in all.
- gain_error_trimmed read in both ranges from one trim run a sample. Each of the 40 runs simulates the
  fast-range block decks of its sample, and the runs of the two ranges repeat them, about 13 CPU-minutes.

Two smaller levers were measured afterwards, `noopiter` in the block decks and the whole column and a clock
that starts after the first write (Operating points and clock start, below).

Values before and after the levers, with the circuits unchanged: `signoff run signoff/cim_column.toml` on a
copy of 06ef602 with the new benches and model/bench.py (the comparator searches then at 0.5 ns), against the
run of 06ef602 above, at every corner and range:

| Row | Largest change |
|---|---|
| code_error, conversion times, function rows, gain, trim, model agreement, bias loop, start-up, drift, clamp margins, sequencer rows | none |
| bitline_regulation | 1e-6 mV |
| supply_current_fast, supply_current_low_power | 0.038 and 0.014 uA (0.05 %) |
| model_inl (stretch) | 0.008 count |
| comparator_offset | 0.011 mV |
| comparator_lag | not measured at fs_125C_1v62 fast (the 0.5 ns search, since replaced) |

Every code, conversion time and current of the conv bench read the same at every corner, the currents within
0.064 %. The searches now run at 0.1 ns, and read the lag, offset and 3 mV check of the earlier comparator as
the 50 ps search did at tt_27C_1v80, ss_n40C_1v62 and fs_125C_1v62 fast and fs_125C_1v62 low power (to four
digits, `signoff sim` runs of the strongarm deck).

#### Operating points and clock start

Three more levers, which move no figure beyond the digits in the table below. Each bench was run with `signoff
sim signoff/cim_column.toml BENCH --corner CORNER --at fast=F` before, on 857b05b, and after, on the decks of
the commit that took the lever (3fc8cb6 for the conv and pattern decks, 632e413 for the block decks), with the
drawn core extracted and every other block from its schematic. A run is named by its bench, its state and its
range: conv_base_f1 is the conversion bench before the levers in the fast range (f0 is the low-power range),
conv_after_f1 has the clock start alone, and conv_clockop_f1 the clock start and the whole-column `noopiter`.

- **Operating points of the block decks.** Direct Newton fails at nearly every operating point of the bitline,
  clamp loop and gain decks, and ngspice then starts over with gmin stepping. `.options noopiter` now sends them
  straight to gmin stepping, as the ratio decks already did. The clamp loop deck, which runs only operating
  points and small-signal sweeps, gains most. The bitline deck saves 17 % of its iterations in the fast range
  and 4 % in the low-power range, where direct Newton converges at 2 of its 16 points (Failures met). Where a
  figure moved at all, it moved by 4e-6 percentage points at most (the gain deck at ss_n40C_1v62), well inside
  the operating point's own tolerance. The drift deck keeps direct Newton, which converges at one of its four
  points, because its runs took no less CPU and its gain_pct moved in the fourth digit.
- **Operating point of the whole column.** Direct Newton never converges on the whole column either, and its 100
  failed iterations cost 5 to 15 s a run. benches/column_dut.sp, which only the conv and pattern decks include,
  now sets `noopiter`. The operating point is the same to twelve digits in all 5,507 vectors at t = 0 in both
  ranges, and the conv deck's waveform file at tt_27C_1v80 fast is the same byte for byte.
- **Clock start.** The clock ran from t = 0 through the first write (30 to 355 ns), 22 idle clocks in the fast
  range and 6 in the low-power range. It now starts with the first rising edge after the write, at 18 clocks
  (360 ns) in the fast range and 5 clocks (400 ns) in the low-power range. This leaves four clock edges before
  the first start in the fast range and one in the low-power range, with the same 0.2 ns edges through the same
  200 Ohm. The sequencer holds its reset state until then, and the first start is sampled as before. A reset
  released through a synchroniser would need more edges before the first start than the low-power range now has,
  and the readout would then fail the run for a start that no done follows. The energy deck includes the same
  clock and stimulus, and its window from the second start to done does not move. The idle clocks were cheap,
  about 7 time points each, so the lever takes off about 1 % of the points.

The machine ran other simulations alongside these runs, at a load of about 8 on its 8 cores, and one simulation
does not take the same CPU time twice on it. conv_after_f1 and conv_clockop_f1 wrote the same waveform file byte
for byte, and their transients took 610 s and 526 s. The table gives the CPU time of every run as
`/usr/bin/time` printed it around `signoff sim`, but a lever is judged from the Newton iterations, time points
and operating-point time that ngspice reports (`rusage all` added to a scratch copy of the deck), which do not
depend on the load.

| Lever | Bench, corner and range | CPU before (s) | CPU after (s) | Counts before and after | Largest change of a figure |
|---|---|---|---|---|---|
| `noopiter` | bitline, tt_27C_1v80 fast | 80.5 | 84.6 | 7,968 and 6,592 iterations in copies with 10 ns transients | none |
| `noopiter` | bitline, tt_27C_1v80 low power | 106.9 | 94.1 | 10,218 and 9,824 iterations, the same copies | none |
| `noopiter` | bitline, other four corners, fast | 294.4 | 273.6 | | dvbl_mv 0.296734 and 0.296733 mV at ff_125C_1v98 |
| `noopiter` | core_bitline of signoff/column_core.toml, tt_27C_1v80 fast | 71.2 | 84.4 | | none |
| `noopiter` | clamp_loop, tt_27C_1v80 fast | 67.1 | 43.2 | | none (69 figures) |
| `noopiter` | clamp_loop, tt_27C_1v80 low power | 86.1 | 62.5 | | none |
| `noopiter` | clamp_loop, other four corners, fast | 280.5 | 197.8 | | none |
| `noopiter` | gain, tt_27C_1v80 fast, no samples | 24.5 | 20.6 | | range_shift_pct 0.0137435 and 0.0137436 % |
| `noopiter` | gain, tt_27C_1v80 low power, no samples | 25.6 | 17.1 | | the same |
| `noopiter` | gain, other four corners, fast, no samples | 76.8 | 69.2 | | err_pct -0.118146 and -0.118142 %, range_shift_pct -0.0859522 and -0.0859561 % at ss_n40C_1v62 |
| `noopiter` | gain, tt_27C_1v80 fast, two mismatch samples | 46.1 | 40.3 | | none |
| `noopiter`, dropped | drift, tt_27C_1v80 in both ranges and the other four corners fast | 100.6 | 101.4 | | gain_pct 0.19433 and 0.194157 % at tt_27C_1v80 low power |
| Clock start | conversion, tt_27C_1v80 fast (conv_base_f1, conv_after_f1) | 663.5 | 636.5 | 11,668 and 11,535 points, 60,079 and 59,645 transient iterations | idd_ua 72.791 and 72.815 (0.033 %), vint_min_v 0.65996 and 0.66005 V |
| Clock start | energy, tt_27C_1v80 fast (energy_base_f1, energy_after_f1) | 649.4 | 698.1 | | energy_pj 146.82 and 146.87 pJ (0.034 %), energy_seq_pj 26.751 and 26.835 pJ (0.31 %) |
| Whole-column `noopiter` | conversion, tt_27C_1v80 fast (conv_after_f1, conv_clockop_f1) | 636.5 | 542.2 | operating point 359 and 258 iterations, 14.2 and 6.7 s | none, same waveform file |
| Both | conversion, tt_27C_1v80 low power (conv_base_f0, conv_clockop_f0) | 709.9 | 589.8 | 12,268 and 12,103 points, operating point 31.9 and 17.2 s | idd_ua 20.428 and 20.432 (0.020 %) |
| Both | pattern, tt_27C_1v80 fast (pattern_base_f1, pattern_clockop_f1) | 790.1 | 635.1 | 13,269 and 13,198 points | none |

The codes and conversion times read the same in every run. No row reads vint_min_v, a .meas of the conv deck,
or the energy deck (which does not include benches/column_dut.sp). Its split moved most in the
sequencer, most likely because its current is a train of spikes at the clock edges whose integral depends on
where the time points fall. The operating points alone, from scratch copies of the conv deck that stop at 0.2
ns: 21.7 s and 11.5 s in the fast range, 16.9 s and 12.4 s in the low-power range.

From the counts, the whole-column levers take about 14 s off each conv and pattern run here, 5 to 15 s for the
operating point and about 1 % of the transient for the clock. CI's conv runs took 357 s on average against 540
to 710 s here, so that is about 8 s a run there, or 2 CPU-minutes over the 16 conv and pattern runs. The block
decks' `noopiter` takes about 30 % off the clamp loop deck, 16 % off the gain deck and 6 % off the bitline deck
here, about 3.5 CPU-minutes of CI's 7.3, 6.5 and 6.4 for the three.

Not taken: the idle tail after the last conversion is 4 clocks in the conv deck (code 16 in a 44-clock slot) and
7 in the pattern deck, at about 7 points a clock under 0.3 % of either run.

#### Where a whole-column run spends its time

The conv deck at tt_27C_1v80 in the fast range, on the decks of 3fc8cb6 (conv_clockop_f1, drawn core extracted),
took 538 s in ngspice: 4.7 s to parse and expand the netlist, 6.7 s for the operating point and 526 s for the
transient. The transient has 11,535 accepted and 1,297 rejected time points and 59,645 Newton iterations, 41 ms
a time point and 8.8 ms an iteration. Of it, 407 s is device evaluation, 66 s the KLU factor and solve, 15 s the
truncation error and 38 s the rest.

The transistor counts come from the netlist that signoff wrote into the run folder (run.sp and cells.spice).
Device evaluation costs the same per transistor in the whole column (4.34 us a transistor and iteration) as in
the sequencer alone (4.24 us), so each group's share of it is its count times 4.34 us times the deck's 59,645
iterations.

| Group | MOS | CPU of the transient (s) | Share |
|---|---|---|---|
| Sequencer, 86 kit cells of build/sequencer.sp | 935 | 242 | 46 % |
| Cascode mirror, circuits/cascode_mirror.sp | 231 | 60 | 11 % |
| Column core, extracted (with 1,145 extracted capacitors) | 217 | 56 | 11 % |
| Integrator, comparator, replica bias and write driver | 188 | 49 | 9 % |
| Matrix factor and solve, truncation error, the rest | | 119 | 23 % |
| Whole column | 1,571 | 526 | 100 % |

The sequencer alone, a scratch copy of benches/sequencer_tran.sp with the conv deck's clock, start pulses and
stop time and a comparator input timed for the same five codes, took 256 s for its transient at 9,796 accepted
points and 51,047 iterations (seq_after). Scaled to the whole column's iterations that is 299 s, 57 % of the
transient with its own matrix. The sequencer alone needs 85 % of the whole column's time points, so its clock
edges set most of them. With the clock from t = 0 (seq_base) it took 289 s at 10,280 points, so the clock start
takes 5 % of the points off the sequencer but only 1 % off the whole column, where the write pulses and the
analog nodes set the step during the write anyway. No transient bench of the mirror alone exists
(benches/mirror.sp runs operating points), so its share is the estimate from its count.

Parsing and expanding the netlist took 7.0 s in a scratch copy of the run's netlist that stops after parsing,
and 3.7 s with the sequencer's instance taken out, so the 86 kit cells cost 3.3 s a run. The 18 s noted earlier
for them matches the operating point's time in the fast range before `noopiter` (18.3 s in conv_base_f1), not
the parse. The bitline and clamp loop decks parse again for each of their 16 and 17 points (`alterparam` and
`reset`). A scratch copy of the bitline deck with 10 ns transients in place of 1 us took 52 to 56 s in the fast
range against 80 s for the whole run, so its parses and operating points, not its transients, take most of that
deck's time.

#### Solver settings and clock edges

The conversion deck at tt_27C_1v80 in the fast range has 12,465 accepted time points over its 224 running
clocks, 46 to 84 a clock and about 50 in idle clocks. A third of them fall in the 0.5 ns after the rising
edges and another third in the 0.5 ns after the falling edges (4,046 and 4,194), where the sequencer's flip-flops
switch (the deck and conv.dat of `signoff sim signoff/cim_column.toml conversion` on the standby circuits
of a3072b7, drawn core extracted). We tried the solver settings and clock drives below on plain ngspice copies of that
deck's netlist, each changed in one place and run to the end. Runs A to T shared the machine eight at a time
and ran without signoff's .spiceinit, the others with it, which changes only the parse time (the same points,
iterations and figures in A and H). The figures are the readout's codes and supply current and the deck's
vint extremes.

| Run | Change | Accepted points | Iterations | Codes | vint max / min (V) | Supply (uA) |
|---|---|---|---|---|---|---|
| A, H | none | 13,055 | 68,428 | exact | 1.323681 / 0.660115 | 84.49 |
| F | chgtol = 1e-13 | 8,712 | 43,165 | one 30 counts off | 1.321567 / 0.658301 | |
| D | reltol = 2e-3 | 10,922 | 58,305 | exact | 1.322991 / 0.659824 | 84.40 |
| T | trtol = 14 | 10,925 | 59,067 | exact | 1.322989 / 0.659823 | 84.40 |
| B | trapezoidal integration | 10,970 | 58,451 | exact | 1.323612 / 0.660383 | 85.57 |
| E | abstol = 1e-10, vntol = 1e-5 | 13,051 | 66,836 | exact | 1.323683 / 0.660116 | 84.49 |
| G | largest step tclk / 2 | 12,818 | 67,972 | exact | 1.323674 / 0.660109 | 84.50 |
| C3 | clock edges of 0.5 ns | 12,773 | 70,443 | exact | 1.323666 / 0.660117 | 84.47 |
| C1 | clock from a 50 MHz sine through a kit buf_2 | 6,490 | 73,239 | 316 edges crossed in one step | 1.795451 / 0.696541 | |

Of the solver settings, the looser charge tolerance is the only one that takes off more than a sixth of the
points, and it loses a conversion. reltol, trtol and trapezoidal integration take off a sixth, moving vint by up to 0.7 mV and the
supply current by 0.1 to 1.3 %, so none is taken. The sine-driven clock has no breakpoints and halves the
points, but ngspice then steps across whole edges and each point needs more iterations. A diagnostic copy with
the comparator's clock input tied low (no decision, so every conversion ran to the last count) had 11,668
points and 57,885 iterations, so the comparator's strobe sets about a tenth of the points and the flip-flops
most of the rest.

### Failures met

- **Sources altered in place in the bitline and clamp loop decks.** Altering the sixteen activation sources in
  place of `alterparam nact` and `reset` was meant to save a parse a point. Each point then took longer to find
  its operating point, and the two benches took 9.9 and 7.2 minutes in the CI run at 2c76809 against 6.7 and
  5.7 before. Both decks parse again for each point, as before.
- **Comparator searches at 0.5 ns and 0.2 ns.** At 0.5 ns the 3 mV check read 2.70 mV at fs_125C_1v62 in the
  fast range on the earlier comparator. At 0.2 ns it read 2.70 mV at ff_125C_1v98 in the low-power range and
  3.28 mV at tt_27C_1v80 in the fast range on the present one, in the CI run at 2c76809, so comparator_lag
  had no value at ff_125C_1v98. At 0.1 ns both read as at 50 ps (2.93 and 3.05 mV).
- **Device bypass.** `.options bypass=1` took a fifth off the conv deck's analysis time but moved the supply
  current by 1.5 %, so it is not used.
- **Ratio sweep as DC sweeps.** A DC sweep of two trim bits at a time reuses each solution as the next start,
  but the latches then take their states from nodesets, and 16 cells read 14.09 units in place of 17.12. It
  was 30 % faster at best and was dropped.
- **gmin stepping alone.** `gminsteps=0` sent the ratio deck to source stepping, which found an operating
  point 1e-4 away in the keep-alive current. `noopiter`, which only skips the direct Newton attempt that
  never converges here, reads the same currents.
- **The cancel window in the block decks.** The offset deck's line fits and the model's integrator deck both
  assumed the 12-clock window (from the eighth to the twentieth clock edge). Both now take the window's end
  from the deck's timing.
- **Cells of a new synthesis.** Each change of the RTL gave a netlist with other kit cells (or2_0, xor2_1 and
  o32ai_1 among them), which the column configuration and the model bench's cell list must name. Both lists
  were brought up to date from build/sequencer_stat.txt.
- **Scratch runs without signoff's ngspice settings.** A copy of the conv deck's netlist that stops after
  parsing took 76 s to expand in a plain ngspice run, 61 s of it for the sequencer, which looked like the
  largest lever of all. signoff runs ngspice with its own .spiceinit (SPICE_USERINIT_DIR in the run folder),
  which sets `ngbehavior=hsa`, and with it the same copy expands in 7.0 s. The scratch runs here use that
  .spiceinit.
- **CPU of whole runs on a shared machine.** The conv deck's transient took 610 s and 526 s in two runs half an
  hour apart that wrote the same waveform file, and the pattern run after the levers read 20 % under the run
  before them for 0.5 % fewer time points. Levers of a few per cent are judged from the iterations, time
  points and operating-point time that ngspice reports.
- **Direct Newton that converges.** In the low-power range the bitline deck's direct Newton converges at 2 of
  its 16 points (186 and 199 iterations), and gmin stepping then takes 634 at each. The other 14 points save
  1,277 between them, so the deck still saves 394 of 10,218 iterations in a copy with 10 ns transients.
- **`noopiter` in the drift deck.** Direct Newton converges at one of the drift deck's four points (3 gmin
  starts against 4 with `noopiter`), so the option saved nothing there, and gain_pct read 0.194157 % in place
  of 0.19433 % at tt_27C_1v80 in the low-power range. The deck is left as it was.
- **A short timing comparison.** Timing the first 86 clocks of the old and new conv decks compared an idle
  stretch with a full-scale conversion, because the slots moved, and suggested a slower circuit. Only whole
  runs compare.

### Open after the shared runs

- **First pattern conversion in the low-power range.** In the CI run at 8a2566e the pattern bench's first
  conversion (14 expected) read 15 at tt_27C_1v80 in the low-power range, inside the one count of
  function_typical, and with the clock running from 0 the fourth read 26 for 18. We first blamed the
  comparator of larger pairs. The cause was the simulator stepping over clock edges (Clock edges crossed in
  one step, below), not the comparator.
- **CPU.** `bash .ci/run` at 8a2566e printed 369.2 CPU-minutes on the older kind of machine (README, Run
  time), about 167.7 on the faster kind, over the 165 aimed at. At f80bbba, with the activation latches, their
  deck and the clock list, it printed 310.9 on a third kind of machine, which ran the conversion bench of
  857b05b (tt_27C_1v80, low power) in 501 s of CPU against 338 s on the faster kind, so about 210 on that kind
  and over the 200. Three other simulations shared the machine for the first 35 minutes of that run. A second
  run at 9f0cca5, which changes only documents, had the machine to itself and printed 295.2, about 199
  scaled. On that machine the same bench took 601 s at f80bbba, 20 % more than at 857b05b.
- **Standby within the budget.** The standby circuits (branch standby, a3072b7) are not on main because of
  their CPU. Their sequencer has 1,784 transistors against 1,254, and the conversion deck at tt_27C_1v80 fast
  took 811 s of CPU on them against 572 s on the circuits of 23c6f8b (plain ngspice runs of the deck that
  `signoff sim` wrote, with its .spiceinit, on one machine at the same time), 42 % more, as in the low-power
  range (848 s against 601 s). The conv, pattern and act_hold decks took 220 of the 295 CPU-minutes at
  9f0cca5, so the sequencer alone would add about 90. The standby deck of a3072b7 took 937 s fast and 751 s low power at
  tt_27C_1v80 (plain ngspice runs with nine more nodes saved), for two wakes of 83 and 51 clocks and two conversions, 16,892 points in the fast range, of
  which about 1,900 fall in the two 19 us standbys with the clock stopped (50 a microsecond at a largest step
  of one clock). The branch's chained deck (8d75fd0), which adds the mode changes, a third wake and a range
  change to the same run, read every code exactly and every wake and standby current within its aim at eight
  of the ten corner-ranges, but took 37 to 56 minutes a run with six to ten runs on the 8 cores, and did not
  finish within 60 minutes at sf_n40C_1v62 (branch notes, Chained standby and mode deck). Its ten runs would
  add about 350 to 450 CPU-minutes, and with the sequencer's 90 CI would print about 700 on this machine
  against the 295 that sit at the budget now. No solver setting above that keeps every code exact takes off
  more than a sixth.

## Activation latches

A cell that turns off during de-integration takes charge from vb, which the reference stacks share (design
review, E1). We built sixteen kit latches into the sequencer to hold act[15:0] from the first integration
clock until done, ran them through a whole CI run, and took them out again because a conversion failed at
one corner. The failure came from the simulator stepping over a clock edge (Clock edges crossed in one step,
below), and the latches are back, as first built.

What was built (commits 0fef940 to 0d8b087, merged as e1d3a9f and reverted by 8a2566e):

- **Gate.** One flip-flop, act_open, set by rst_n, cleared on the rising edge that starts integration and set
  again on the edge that raises done, gated sixteen `always_latch` bits that Yosys mapped to
  sky130_fd_sc_hd__dlxtp_1 (with lpflow cells excluded from dfflibmap, which otherwise picked
  lpflow_inputisolatch_1). The held outputs got no output buffers. build/sequencer.sp held 102 cells.
- **RTL bench.** act changed on every falling edge in every phase, and act_held was checked to follow act
  before integration and from done on and to hold in between. failures = 0 and unknowns = 0. Three
  deliberate breaks (act passed straight through, the gate opened one clock late, the gate left out of the
  reset list) gave 2258, 68, and 28 failures with 77 unknowns.
- **Flow.** 0 violations, setup slack 2.789 ns (slow, a latch output timed from a modelled opening edge half
  a clock late), hold slack 0.224 ns (fast), with the gate declared as a generated clock after CTS and act
  held 3 ns past the closing edge in the SDC. 58.8 um square at 55 %, 146 cells in 6_final.v.
- **Activations deck.** Four conversions with all sixteen activations on one source: 16 held, 16 dropped four
  clocks into de-integration, 0 held, 0 raised four clocks into integration. With the latches, vint late in
  de-integration differed from the held conversion by 0.0025 to 0.0142 count at the five corners in the fast
  range and 0.0005 count at tt_27C_1v80 in the low-power range (`signoff sim` runs at a769942, drawn core
  extracted). With the pins wired straight to the cells (a scratch copy), the drop read 0.359 count and vb
  fell 25.1 mV at tt_27C_1v80 fast. In the CI run at 3aea234 both rows of the deck were met at every corner.
- **CPU.** The latches added about 18 % to a whole-column run (conversion bench at tt_27C_1v80 fast, 667 s
  against 787 s, one pair of runs on a loaded machine), and the deck's six runs took about 0.6 of a conv run
  each.

### Failure met

- **Short integration at ss_n40C_1v62 in the low-power range.** In the CI run at 3aea234 (`bash .ci/run` on a
  clean clone, 494.3 CPU-minutes, 67 minutes) the conv bench read 18 in place of 30 for 15 products at
  ss_n40C_1v62 in the low-power range, and code_error failed there with every other row met. A `signoff sim`
  run of the conversion bench at the same corner with vint and the sequencer's outputs saved gave the same
  code. int_en was high for 9 clocks in place of 16 (clock edges 130 to 139, start sampled at 124), so the
  integration timer stood 7 counts ahead at some edge of that conversion, and the code of 18 is a correct
  count of that short integration. The other four conversions of the run, every conversion at the other
  corners and ranges, and every pattern conversion read exactly. The timer's flip-flops and the latch gate
  share no logic in the mapped netlist (act_open drives only its own next-state gate and the sixteen GATE
  pins), the comparator is disabled during integration, and the time steps around the failing edges are
  0.2 to 0.5 ns, so we have no cause yet. The same conversion read exactly with the synthesis of 857b05b
  (CI runs at 6d3032a and earlier). A run of the same tree with the timer's bits saved showed the cause: at
  the clock edge at 10400 ns one time step of 0.23 ns crossed the whole 0.2 ns edge, and the timer went from
  15 to 7 in place of 0 (bits 0 to 2 did not toggle). The failing step was 0.2 to 0.5 ns, as written above,
  but we had not compared it with the edge.

## Clock edges crossed in one step

Two failures of whole-column decks in the low-power range, the short integration with the activation latches
(conv bench at ss_n40C_1v62, 18 read for 30) and the pattern deck's fourth conversion with the clock running
from 0 (tt_27C_1v80, 26 read for 18), came from ngspice, not from the circuits.

- **What was seen.** `signoff sim` runs of the two decks with the sequencer's and comparator's nodes saved (at
  3aea234 and at a166c72 with the clock from 0). In the pattern run the comparator decided every strobe of
  the fourth conversion rightly: vint crossed vth between strobes 18 and 19, and cmp fell at strobe 19. The
  code register's bit 3 was wrong, 26 = 18 + 8. In the conv run the integration timer went from 15 to 7 in
  place of 0 at the edge at 10400 ns. At both failing edges one time step of 0.21 to 0.30 ns took the clock
  pin from 0 V to 1.58 to 1.76 V, across the whole 0.2 ns edge, and some flip-flops missed that edge. 9 of
  the pattern run's 168 rising edges and 24 of the conv run's 177 were crossed so, and no falling edge.
- **Cause.** The pulse source starts each period with its rising edge. Every crossed edge lies where the time
  of the edge divided by the period, in double precision, rounds below the whole number of periods (a
  Python check of the 168 edges of the pattern run: 38 such edges, the 9 crossed among them). There ngspice
  set no breakpoint at the end of the rising edge, and its next step ran past the edge. The
  truncation-error control did not stop the step: ngspice's default charge tolerance (10 fC) is larger than
  the charge of a kit cell's internal node. A deck of the same pulse source into an RC alone crossed none
  of its 195 edges over 16 us, so the rounding alone does not decide it.
- **What did not serve.** A largest step of tclk/8.3 in place of tclk/8 left 1 of 168 edges crossed. A kit
  clkbuf_4 driving the pin from a ramp of a twentieth of a clock did not help: its own output crossed 9 of
  168 edges in one step of 1.1 to 1.3 ns, for the same reason. A charge tolerance of 1e-15 C or 1e-16 C
  crossed none in the first 3.8 us of the pattern deck but took 1.6 and 2.4 times the CPU time (3 min 32 s
  and 5 min 19 s against 2 min 13 s).
- **A repeating list.** A piecewise-linear clock that repeats every clock from a quarter of a clock before each
  rising edge, where the clock is flat, crossed no edge in the first 3.8 us of the pattern deck (2 or 3 time
  points inside every edge, 2 min 5 s), but over the whole deck it put a spurious clock pulse at one period
  boundary (4860 ns, 1.79 V at that one time point), and the sequencer started the second conversion's
  de-integration a clock early, so it read 9 for 10. The guard below then failed the pattern and conv runs of
  that tree at the same boundary.
- **Fix.** benches/clock_pin.sp, used by every deck with the column's clock (conv, pattern, energy, offset,
  act_hold), lists every corner of 320 clocks as an expression of tclk_on, tclk and tedge, so no period
  arithmetic is left in the source. scripts/bench_fixtures.py types it out, and a unit test checks the
  corners' times and levels and that the committed file matches the script.
- **Guard.** benches/readout.py fails a run in which any clock edge is crossed in one step (from under a tenth
  of vdd to over nine tenths, or back), so such a run gives no code.
