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

### Open

- Comparator lag when cold in the fast range (above). The conv bench at ss_n40C_1v62 and sf_n40C_1v62,
  fast=1 reads 3 for one product with today's comparator. Every other conv code that ran is exact below
  full scale, and full scale reads 31 (sf, low power) or 32.
- The conv bench at ss_n40C_1v62 and ff_125C_1v98 low power was not run on the final circuit, and the
  pattern bench only at tt_27C_1v80 fast, where it reads 14 10 4 18 6 12, all exact. The offset bench
  reads 0, 2 and 32 for 0, 1 and 16 products at both of those low-power corners.
- g at ss_n40C_1v62 fast, 0.15 % outside the ±0.5 % band.
- The low-power supply current at typical is 28.28 uA (conv bench, tt_27C_1v80, fast=0), down from 28.6.
  These changes add no bias current. The 28 uA target rests on the comparator's redesign.
- κ itself: the col and cancel nodes' 1.6 % stays, and the offset places the trim around it. A smaller
  col node (the mirror cascode drain is most of it) would let the offset come down by the same share.
- The integrator bench's injection figures now include the delay of the precharge pulse (the column enters
  vint 0.9 to 1.5 ns after int_en), so they read as timing plus charge, and the offset bench splits them.
