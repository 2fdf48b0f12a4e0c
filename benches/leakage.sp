leakage: integrator in its hold state with vint forced, current into vint at 0.70, 1.00 and 1.37 V

.param iu = {fast > 0.5 ? 1u : 0.25u}
.param vhold = 0.7

* SUPPLY
vdd vdd 0 {vdd}

* SEQUENCER OUTPUTS
* hold: reset open, every current steered to its dump
vrst rst_src 0 0
vint_en int_src 0 0
vcan_en can_src 0 0
vdeint_en deint_src 0 0
rrst rst_src rst_int 1k
rint int_src int_en 1k
rcan can_src can_en 1k
rdeint deint_src deint_en 1k

* THRESHOLD
vth vth_src 0 0.7
rth vth_src vth 1k

* COLUMN, REFERENCE AND CANCEL STAND-INS
* as in the integrator bench, at the keep-alive current alone
icol cdiode 0 {iu}
rcol cdiode 0 100meg
xcd cdiode cdiode vdd vdd sky130_fd_pr__pfet_01v8 w=201.6 l=0.5 nf=84 ad=58.5 as=58.5 pd=404 ps=404
xcm cmid cdiode vdd vdd sky130_fd_pr__pfet_01v8 w=201.6 l=0.5 nf=84 ad=58.5 as=58.5 pd=404 ps=404
xcc col vcp cmid vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=1.5 nf=6 ad=21.75 as=26.1 pd=56.9 ps=68.3
vcp vcp_src 0 {vdd - 0.75}
rcp vcp_src vcp 10k
iref vdd rdiode {8*iu}
rref vdd rdiode 100meg
xrd rdiode rdiode 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrm rmid rdiode 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrc ref vcas rmid 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ican vdd kdiode {iu}
rcanl vdd kdiode 100meg
xkd kdiode kdiode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkm kmid kdiode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkc can vcas kmid 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcas vcas_src 0 0.9
rcas vcas_src vcas 10k

* VINT FORCED
vforce vint 0 {vhold}

xdut col ref can vint vth rst_int int_en can_en deint_en vdd 0 integrator

.control
set num_threads=1
let worst = 0

* VINT AT 0.70 V
alterparam vhold = 0.70
reset
op
let leak = i(vforce)*1e12
let junction = (@m.xdut.xcip.msky130_fd_pr__pfet_01v8[ibd] + @m.xdut.xcin.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xrn.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xrp.msky130_fd_pr__pfet_01v8[ibd] + @m.xdut.xfi.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xki.msky130_fd_pr__nfet_01v8_lvt[ibd])*1e12
let channel = (@m.xdut.xcip.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xrp.msky130_fd_pr__pfet_01v8[id])*1e12
echo "leak_pa_0v70 = $&leak"
echo "junction_pa_0v70 = $&junction"
echo "pmos_channel_pa_0v70 = $&channel"
if abs(leak) gt abs(worst)
  let worst = leak
end

* VINT AT 1.00 V
alterparam vhold = 1.00
reset
op
let leak = i(vforce)*1e12
let junction = (@m.xdut.xcip.msky130_fd_pr__pfet_01v8[ibd] + @m.xdut.xcin.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xrn.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xrp.msky130_fd_pr__pfet_01v8[ibd] + @m.xdut.xfi.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xki.msky130_fd_pr__nfet_01v8_lvt[ibd])*1e12
let channel = (@m.xdut.xcip.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xrp.msky130_fd_pr__pfet_01v8[id])*1e12
echo "leak_pa_1v00 = $&leak"
echo "junction_pa_1v00 = $&junction"
echo "pmos_channel_pa_1v00 = $&channel"
if abs(leak) gt abs(worst)
  let worst = leak
end

* VINT AT 1.37 V
alterparam vhold = 1.37
reset
op
let leak = i(vforce)*1e12
let junction = (@m.xdut.xcip.msky130_fd_pr__pfet_01v8[ibd] + @m.xdut.xcin.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xrn.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xrp.msky130_fd_pr__pfet_01v8[ibd] + @m.xdut.xfi.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xki.msky130_fd_pr__nfet_01v8_lvt[ibd])*1e12
let channel = (@m.xdut.xcip.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xrp.msky130_fd_pr__pfet_01v8[id])*1e12
echo "leak_pa_1v37 = $&leak"
echo "junction_pa_1v37 = $&junction"
echo "pmos_channel_pa_1v37 = $&channel"
if abs(leak) gt abs(worst)
  let worst = leak
end

* charge of the worst leak over a whole low-power conversion (56 clocks of 80 ns), in counts of 160 fC
let leak_count = abs(worst)*1e-12*56*80e-9/160e-15
echo "leak_pa = $&worst"
echo "leak_count = $&leak_count"
.endc
.end
