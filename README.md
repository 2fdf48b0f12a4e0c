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

All figures below come from the schematic (transistor-level SPICE with estimated wire loads, no layout yet),
from one run of `signoff run signoff/cim_column.toml` at commit e2b3e88. Each is the worst over the five corners
(tt_27C_1v80, ss_n40C_1v62, ff_125C_1v98, sf_n40C_1v62, fs_125C_1v62) and both ranges unless it says otherwise.

| Figure | Specification | Result | Worst at |
|---|---|---|---|
| Bitline deviation from its 8-cell value, 1 to 16 cells | at most 10 mV | 1.10 mV | fs_125C_1v62, fast |
| Clamp loop phase margin, 1 to 16 cells | at least 55 deg | 67.6 deg | ff_125C_1v98, low power |
| Code error at 0, 1, 8, 15 and 16 products (trim 7) | at most 1 count | 1 count | ss, sf, ff, fs |
| Conversion time, full scale, fast | at most 1.2 us | 1.121 us | ss_n40C_1v62 |
| Conversion time, full scale, low power | at most 4.8 us | 4.481 us | ss_n40C_1v62 |
| Supply current at full activity, fast (typical) | at most 120 uA | 74.3 uA | tt_27C_1v80 |
| Supply current at full activity, low power (typical) | at most 35 uA | 28.6 uA | tt_27C_1v80 |
| Written pattern read as dot products, typical, both ranges | at most 1 count | 0 count | tt_27C_1v80 |
| Written pattern read as dot products, every corner, fast | at most 1 count | 1 count | ss_n40C_1v62 |
| Gain error before trim, mean ± 3 sigma of 20 samples (typical) | within ±8 % | -5.6 % to +4.7 % | low power |
| Gain error after the model's trim | within ±2 % | not built yet | |
| Model code against the transistors | at most 1 count | not built yet | |
| Bias loop phase margin | at least 55 deg | 80.1 deg | ff_125C_1v98, low power |
| Start-up, bias and bitline settled after the supply ramp | at most 10 us | 3.39 us | sf_n40C_1v62, low power |
| Gain drift from -40 to 125 C at fixed trim (stretch) | within ±1 % | -0.30 % to +0.41 % | sf_n40C_1v62, low power |
| Sequencer RTL bench failures, reset unknowns (Icarus) | 0 | 0, 0 | |
| Sequencer routing and slack | 0 violations, no negative slack | not built yet | |

Supply current is measured over the full-scale conversion, sequencer and comparator included. The open items
and their reasons are listed in `signoff/pending`.

## Use

Each command below does the whole set-up on a fresh machine of this kind and then its job. The first runs a
typical conversion sequence (all-ones weights, sums 1, 16, 0, 15 and 8 in the fast range) and prints its codes,
conversion time and supply current. The second runs the unit tests and the whole sign-off, as CI does.

```
bash scripts/setup.sh && make conv
bash scripts/setup.sh && make test
```

`scripts/setup.sh` installs the Debian packages that the project uses and checks that the machine's own tools
and the PDK are there. `make conv CORNER=ss_n40C_1v62 FAST=0` picks another corner and range. `make blocks` runs the benches of the
comparator, the synthesised sequencer, the mirror and the integrator alone. `make crossings` runs each
block's shortest bench at the corner crossings of process, temperature, supply and passives
(`crossings/cim_column_crossings.toml`), which CI leaves out.

## Run time

The whole sign-off took 34 minutes on 8 cores (2,053 s wall, 244 CPU-minutes) in the run at e2b3e88, and all
of CI took 28 minutes (1,698 s) on a clean clone of 5c3e0cb. The whole-column decks dominate. Each conv run is
five conversions and a 16-row write, and alone at tt_27C_1v80 it took 768 CPU-seconds in the fast range and
999 in the low-power range (`signoff sim` at e2b3e88), about 2.4 and 3.2 CPU-minutes a conversion. The plan's
aim of 2 CPU-minutes a fast conversion is missed. Most of the time goes into the synthesised sequencer's
transistors at each clock edge.

## Tools

The project needs ngspice, Yosys, Icarus Verilog, Python 3 with pytest, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command of this design flow. `signoff run` judges every row of the specification at
every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list (`signoff/pending`), which says why each item is open. `.ci/run` runs the second command
above.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, top level `cim_column.sp` |
| rtl/ | `sequencer.sv`, the state machine and counter |
| scripts/ | sequencer synthesis to kit cells and its SPICE netlist, RTL test runner |
| benches/ | ngspice decks, and the Python measurements run after them |
| tb/ | self-checking RTL bench and reset test of the sequencer |
| signoff/ | sign-off configuration, locked limits and the pending list |
| crossings/ | configuration of the corner crossings, run outside CI |
| tests/ | unit tests of the measurement code, cases in `tests/cases/` |
| doc/ | design review and design notes |
