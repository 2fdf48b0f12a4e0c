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

RESULTS_TABLE

## Use

Two commands do everything on a fresh machine with the tools below. The first runs one typical conversion
sequence (all-ones weights, sums 1, 16, 0, 15 and 8 in the fast range) and prints its codes, conversion time
and supply current. The second runs the unit tests and the whole sign-off.

```
make conv
make test
```

`make conv CORNER=ss_n40C_1v62 FAST=0` picks another corner and range.

## Tools

The project needs ngspice, Yosys, Icarus Verilog, Python 3 with pytest, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command of this design flow. `signoff run` judges every row of the specification at
every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list (`signoff/pending`), which says why each item is open. `.ci/run` installs the Debian
packages that it uses and then calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, top level `cim_column.sp` |
| rtl/ | `sequencer.sv`, the state machine and counter |
| scripts/ | sequencer synthesis to kit cells and its SPICE netlist, RTL test runner |
| benches/ | ngspice decks, and the Python measurements run after them |
| tb/ | self-checking RTL bench and reset test of the sequencer |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests of the measurement code, cases in `tests/cases/` |
| doc/ | design review and design notes |
