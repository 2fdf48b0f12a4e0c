# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic
(`signoff sim`, one bench at one corner) unless an entry says otherwise.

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

- **Parameters in control scripts.** In a `.control` section `>` and `<` are read as redirection, so
  comparisons use gt, lt and le. Deck parameters reach the control script only through `.csparam`.
- **Post scripts.** signoff runs a post command through bash, so node names in its arguments are quoted.
- **Temperature inside a deck.** `option temp` before `reset` is lost, because reset reloads the corner's
  `.temp`. The drift bench sets it after each reset.
