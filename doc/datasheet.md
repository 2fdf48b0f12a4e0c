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
| rst_n | input | asynchronous reset of the sequencer, active low |
| start | input | starts a conversion when high at a rising clock edge, for one clock |
| range | input | high for the fast range, low for the low-power range |
| trim[3:0] | input | mirror gain trim, about 1.1 % a step |
| act[15:0] | input | activations, to be held from start to the end of integration |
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

## Characteristics

The characteristics table is in [datasheet_table.md](datasheet_table.md). It is written by
`scripts/datasheet.py` (`make datasheet`), which also draws the plots below, from the run folder of
`signoff run signoff/cim_column.toml`. The table gives for every row of the sign-off its least, typical
(tt_27C_1v80) and greatest value over the five corners (tt_27C_1v80, ss_n40C_1v62, ff_125C_1v98, sf_n40C_1v62,
fs_125C_1v62), in each range where the row runs both. A figure that the run did not measure is marked so. The
present table comes from the run at commit c03f0cc.

In that run column_core is simulated from its drawn layout, extracted with capacitance only by Magic, and every
other block (replica bias, mirror, integrator, comparator, write driver and the synthesised sequencer) from its
transistor netlist with estimated wire loads. The sign-off's values table labels these rows "schematic", and
the characteristics table adds the extracted core where the netlist of a bench's runs holds it. The comparator
rows come from the comparator alone, on its schematic, and the sequencer rows from its RTL bench in Icarus.

Not in this datasheet yet:

- the model's transfer curve and INL, the trimmed gain error and the model's agreement with the transistors,
  because the Python model and its trim routine are not built;
- the trim steps of the mirror, which the model bench will print;
- the clamp noise, which will be a .noise estimate, since ngspice has no periodic noise analysis;
- the sequencer's routing and slack, because its flow script is not built.

## Bitline regulation

![Bitline deviation against active cells](plots/bitline.png)

The bitline moves from its 8-cell value by at most 1.1 mV over 1 to 16 active cells at every corner, in both
ranges (limit 10 mV). It sits between 282 mV (ff_125C_1v98) and 462 mV (ss_n40C_1v62). From `signoff run
signoff/cim_column.toml` at c03f0cc, bitline bench, column_core extracted.

## Clamp loop

![Clamp loop gain and phase](plots/clamp_loop.png)

The clamp's loop gain is broken at the cascode gate and shown with 1 and 16 active cells. Unity gain falls
near 7.4 MHz with a phase margin of 82 to 85 degrees. The plot comes from one corner and range only, from
`signoff sim signoff/cim_column.toml clamp_loop --corner tt_27C_1v80 --at fast=1` at commit 9004827 (the
first with the bench's loop-gain output), column_core extracted. That run printed the same phase margins and
unity-gain frequencies as the run at c03f0cc. The phase margin at every corner is in the characteristics table.

## Supply current

![Supply current at every corner, and over one conversion](plots/supply.png)

The left plot gives the mean supply current over the full-scale conversion (16 active products) at each
corner, sequencer and comparator included. At tt_27C_1v80 it is 72.4 uA in the fast range and 25.2 uA in the
low-power range, and the highest is at ff_125C_1v98 (81.1 and 31.1 uA). The right plot shows the current
averaged over each clock of that conversion at tt_27C_1v80. The peaks at clocks 6 and 22 fall on the phase
edges. From `signoff run signoff/cim_column.toml` at c03f0cc, conv bench, column_core extracted.

## Core layout

![Drawn column core](column_core_layout.png)

The drawn column core (layout/column_core.tcl, picture by scripts/layout_png.py) holds the 16 bit cells with
the keep-alive stack, the bias, reference and cancel stacks and the three clamps.
