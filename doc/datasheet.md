# dabline-readout datasheet

dabline-readout is one compute-in-memory column with a dual-slope read-out, built as a SKY130 analog hard
block. Sixteen 6T bit cells hold binary weights. A cell whose weight and activation are both 1 sinks one unit
current from the shared bitline, and a conversion returns a 6-bit code equal to twice the number of active
products, with a full scale of 32.

A regulated cascode holds the bitline near 0.38 V, so every cell sees the same drain voltage however many
cells conduct. A low-voltage PMOS cascode mirror copies the column current into an 8 pF MIM integrator for
16 clocks. Eight reference stacks, biased like the cells, then remove charge until a StrongARM comparator
trips, so the absolute cell current cancels. The range pin selects the fast range (1 uA a cell) or the
low-power range (0.25 uA a cell), and a 4-bit trim sets the mirror ratio in steps of about 1.1 %.

```
iref -> replica_bias (range) -> vb -+-> 16 bit cells + keep-alive -> bl -> column clamp -> cascode_mirror (trim) -+
                                    +-> 8 reference stacks -> reference clamp ------------------------------------+-> integrator 8 pF
                                    +-> cancel stack -> cascode ----------------------------------------------------+   (reset to vth)
                               code[5:0], done <- sequencer <- strongarm (vint against vth) <-------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | core supply and ground |
| clk | input | conversion clock |
| rst_n | input | asynchronous reset of the sequencer, active low, held low after power-up until vdd is within its range, since the sequencer can power up in a state that ignores start |
| start | input | starts a conversion when high at a rising clock edge, for one clock |
| range | input | high for the fast range, low for the low-power range |
| trim[3:0] | input | mirror gain trim, about 1.1 % a step |
| act[15:0] | input | activations, latched in the sequencer from the start of integration until done |
| wl[15:0], wdata, wen | input | write port, one wordline at a time, writes wdata while wen is high |
| iref | analog | bias current, drawn out of the pin |
| vth | analog | comparator threshold and integrator reset level |
| code[5:0], done | output | result, valid while done is high for one clock |

Codes 33 to 35 mean that the input was over range.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock, fast range | | 50 | | MHz |
| Clock, low-power range | | 12.5 | | MHz |
| iref | | 1.0 | | uA |
| vth | | 0.70 | | V |

## Conversion

A conversion takes 6 clocks of reset, 16 of integration, up to 35 of de-integration and 1 to register the
code. Full scale therefore takes 56 clocks (1.12 us in the fast range, 4.48 us in the low-power range).
The weights are written through the write port before the conversion and are kept by the bit cells.

The sequencer passes act[15:0] to the cells through sixteen kit latches, which close on the rising edge that
starts integration (E6, the sixth after start is sampled) and open again at done. The cells therefore see the
same activations until the code is registered, and the pins may change once the latches have closed. A cell
that turned off during de-integration would take charge from vb, which the reference stacks share: with all
sixteen activations dropped four clocks into de-integration at tt_27C_1v80 in the fast range and the pins wired
straight to the cells, vint ended 0.36 count high (act_hold deck on a scratch copy of the column, drawn core
extracted). A write flips a weight switch in the same way, so it is allowed only while the column is idle.

| Signal | Timing |
|---|---|
| start | high at one rising edge (E0), for one clock, while no conversion runs |
| act[15:0] | stable from the rising edge before E0 until 3 ns after E6, free at any other time |
| wl[15:0], wdata, wen | a write only between done and the next start |
| code[5:0], done | code valid while done is high, and held until the next start |

## Characteristics

The characteristics table is in [datasheet_table.md](datasheet_table.md). It gives for every row of the
sign-off its least, typical (tt_27C_1v80) and greatest value over the five corners (tt_27C_1v80, ss_n40C_1v62,
ff_125C_1v98, sf_n40C_1v62, fs_125C_1v62), in each range where the row runs both. `scripts/datasheet.py`
(`make datasheet`) writes it and draws the plots below from the run folder of `signoff run
signoff/cim_column.toml`. The present table and plots come from that run at commit f80bbba, made by
`bash .ci/run` on a clean clone, which ended SIGNOFF PASS.

In that run column_core is simulated from its drawn layout, extracted with capacitance only by Magic, and every
other block (replica bias, mirror, integrator, comparator, write driver and the synthesised sequencer) from its
transistor netlist with estimated wire loads. The sign-off's values table labels these rows "schematic", and
the characteristics table adds the extracted core where the netlist of a bench's runs holds it. The comparator
rows come from the comparator alone, on its schematic, the sequencer's bench rows from its RTL bench in Icarus,
and its routing and slack from the routed block. Rows marked "model" come from the Python model (model/),
whose parameters the same run simulated at each corner.

| Main figure | Min | Typ | Max | Source |
|---|---|---|---|---|
| Code error at 0, 1, 8, 15, 16 products (trim 7), count | 0 | 0 | 0 | transistors |
| Conversion time, full scale, fast / low power, us | 1.120 / 4.480 | 1.120 / 4.480 | 1.121 / 4.481 | transistors |
| Supply current at full activity, fast / low power, uA | 72.6 / 20.6 | 75.8 / 21.4 | 85.7 / 27.5 | transistors, conv bench |
| Energy of a full-scale conversion, fast / low power, pJ | | 153.0 / 172.3 | | transistors, energy bench, typical only |
| Ratio error before trim, mean ± 3 sigma of 20 samples, % | -4.85 | +0.19 (fast mean) | +5.30 | typical, both ranges |
| Ratio error after the model's trim, mean ± 3 sigma of 20 samples, % | -1.45 | -0.07 (fast mean) | +1.34 | model trim, transistor ratio, typical, both ranges |
| Model code against the transistors, count | 0 | 0 | 0 | model against transistors |
| Noise over the integration window, count rms | 0.022 | 0.025 (fast), 0.022 (low power) | 0.025 | .noise estimate, conv bench |

## Conversion transfer

![Model transfer and INL at every corner, with the transistor codes](plots/transfer.png)

The lines give the model's code for every sum of 0 to 16 products at each corner, at the trim that the
model finds in the fast range of that corner, and below them the distance of 2k·g + b from the middle of code
2k's bin. Below 0.5 every sum reads exactly. The circles are the transistor codes of the conv bench for 1, 16,
0, 15 and 8 products at trim 7. The transfer comes from `make records` on the block figures of the run at
f80bbba (build/model/transfer.csv). The model reads every sum exactly at every corner in both ranges but one:
at ss_n40C_1v62 in the low-power range its trim is one step lower (6) than at typical, and 16 products read
31 there (INL 0.53 count, a stretch row). With trim 7, as in the conv bench, the transistors read every sum
exactly at every corner in both ranges, full scale included.

Over 1,000 mismatch draws at each corner in both ranges, each draw trimmed on the model at typical in the fast
range (`make records`, ratio sigma 1.60 % and comparator sigma 1.31 mV from the run's 20-sample benches, noise
as estimated), every part reads every sum within one count, at every corner in both ranges. Between 615 and 984
of the 1,000 parts read all five sums exactly at a corner and range.

## Trim

![Column-to-reference ratio against trim setting](plots/trim.png)

Each trim step adds about 1.08 % to the column-to-reference ratio (model part of the conv bench, ratio sweep on the drawn
core, bias and mirror, every corner and range of the run at f80bbba). The trim is found once, in the fast
range, as the lowest setting whose modelled all-ones conversion reads 32, and the same setting serves the
low-power range. Over 20 mismatch samples at typical the model's setting ran from 5 to 9, and the transistor
ratio error at that setting was -0.92 to +0.66 % in the fast range and -0.71 to +0.77 % in the low-power range
(trim bench, one run a sample that reads both ranges).

The gain drifts from -40 to 125 C at fixed trim by +0.06 to +0.36 % on the nominal devices (drift bench,
transistors), within the ±1 % of the stretch row. A trimmed part also keeps the mismatch part of its ratio
error, which the trim holds fixed while gm/I moves it as 1/T. Over the 20 samples of the gain bench this adds
-1.22 to +1.52 % from -40 to 125 C, and the worst sample drifts by +1.88 % (model, `make records` on the run at
f80bbba), so trimmed parts miss the stretch row.

## Noise

The noise of cells, clamp and mirror is a .noise estimate, because ngspice has no periodic noise analysis.
The column's output current density is integrated over the 16-clock integration window, and comes to 0.022
to 0.025 count rms at every corner (conv bench, run at f80bbba). It is far below the comparator's offset
(1.31 mV sigma, 0.07 count).

## Bitline regulation

![Bitline deviation against active cells](plots/bitline.png)

The bitline moves from its 8-cell value by at most 1.1 mV over 1 to 16 active cells at every corner, in both
ranges (limit 10 mV). It sits between 282 mV (ff_125C_1v98) and 462 mV (ss_n40C_1v62). From the run at
f80bbba, bitline bench, column_core extracted.

## Clamp loop

![Clamp loop gain and phase](plots/clamp_loop.png)

The clamp's loop gain is broken at the cascode gate and shown with 1 and 16 active cells at every corner.
Unity gain falls between 5.4 and 8.8 MHz. The phase margin is 70.0 to 82.3 degrees over 1 to 16 cells and at
least 61.4 degrees at zero products (keep-alive alone, ff_125C_1v98, low power). From the run at f80bbba,
clamp_loop bench, column_core extracted.

## Supply current

![Supply current at every corner, and over one conversion](plots/supply.png)

The left plot gives the mean supply current over the full-scale conversion (16 active products) at each
corner, sequencer and comparator included. At tt_27C_1v80 it is 75.8 uA in the fast range and 21.4 uA in the
low-power range, and the highest is at ff_125C_1v98 (85.7 and 27.5 uA). The right plot shows the current
averaged over each clock of that conversion at tt_27C_1v80. The peaks at clocks 6 and 22 fall on the phase
edges. From the run at f80bbba, conv bench, column_core extracted.

## Energy

A full-scale conversion (16 active products) takes 153.0 pJ in the fast range and 172.3 pJ in the low-power
range at tt_27C_1v80, from the clock edge that samples its start to done. By block supply, in pJ (energy
bench, `signoff sim signoff/cim_column.toml energy --corner tt_27C_1v80 --at fast=0,1` at f80bbba,
column_core extracted, every other block from its schematic):

| Block | Fast | Low power |
|---|---|---|
| cascode_mirror | 69.1 | 69.2 |
| sequencer | 27.7 | 27.8 |
| strongarm | 23.0 | 23.8 |
| replica_bias | 21.3 | 30.6 |
| integrator | 8.5 | 8.5 |
| column_core | 3.0 | 12.1 |
| write_driver | 0.0 | 0.0 |
| whole column | 153.0 | 172.3 |

The mirror carries the column current for the whole conversion in both ranges. The sequencer spends about
0.5 pJ a clock, its activation latches included. The clamp amplifiers in column_core draw the same 1.5 uA in
both ranges, so their share grows with the low-power range's longer conversion.

## Sequencer

The sequencer is routed by the stock OpenROAD flow on sky130hd (`make flow`) with a 20 ns clock. The routed
block has no violation, and its worst slack with 5 % derates is +2.79 ns for setup (slow corner, an activation
latch output timed from its opening edge) and +0.22 ns for hold (fast corner), from the flow bench of the run at f80bbba. The column's decks simulate the
synthesis netlist, as the README explains (Sequencer flow), and no LVS of the routed block is claimed.

## Core layout

![Drawn column core](column_core_layout.png)

The drawn column core (layout/column_core.tcl, picture by scripts/layout_png.py) holds the 16 bit cells with
the keep-alive stack, the bias, reference and cancel stacks and the three clamps.
