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
- **Integrator charge injection.** The injection at the start of integration is 0.24 count at typical and up
  to 0.34 count cold (integrator bench), against a budget of 0.1 count. It varies by 0.05 to 0.1 count from
  1 to 16 products, so most of it is an offset that adds to the cancel stack's quarter count.

## Codes at every corner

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
