integrator count, charge injection and reset

.param iu = {fast > 0.5 ? 1u : 0.25u}
.param tclk = {fast > 0.5 ? 20n : 80n}
.param ksum = 16
.param tedge = 100p
.param e0 = {tclk}
.param e6 = {e0 + 6*tclk}
.param e20 = {e0 + 20*tclk}
.param e22 = {e0 + 22*tclk}
.param eend = {e22 + (2*ksum + 2)*tclk}
.param erst = {eend + tclk}
.param tstop = {erst + 6*tclk + tclk/2}

* SUPPLY
vdd vdd 0 {vdd}

* SEQUENCER OUTPUTS
* pulse sources behind 1 kOhm, 100 ps edges, one clock of idle reset before E0
vrst rst_src 0 pwl(0 {vdd} {e6} {vdd} {e6 + tedge} 0 {erst} 0 {erst + tedge} {vdd})
vint_en int_src 0 pwl(0 0 {e6} 0 {e6 + tedge} {vdd} {e22} {vdd} {e22 + tedge} 0)
vcan_en can_src 0 pwl(0 0 {e6} 0 {e6 + tedge} {vdd} {e20} {vdd} {e20 + tedge} 0)
vdeint_en deint_src 0 pwl(0 0 {e22} 0 {e22 + tedge} {vdd} {eend} {vdd} {eend + tedge} 0)
rrst rst_src rst_int 1k
rint int_src int_en 1k
rcan can_src can_en 1k
rdeint deint_src deint_en 1k

* THRESHOLD
* 0.70 V behind 1 kOhm, 10 pF at the pin
vth vth_src 0 0.7
rth vth_src vth 1k
cth vth 0 10p

* COLUMN STAND-IN
* (k + 1) Iu from a PMOS cascode the size of the mirror output, set by a bench current with 100 MOhm
icol cdiode 0 {(ksum + 1)*iu}
rcol cdiode 0 100meg
xcd cdiode cdiode vdd vdd sky130_fd_pr__pfet_01v8 w=201.6 l=0.5 nf=84 ad=58.5 as=58.5 pd=404 ps=404
xcm cmid cdiode vdd vdd sky130_fd_pr__pfet_01v8 w=201.6 l=0.5 nf=84 ad=58.5 as=58.5 pd=404 ps=404
xcc col vcp cmid vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=1.5 nf=6 ad=21.75 as=26.1 pd=56.9 ps=68.3
vcp vcp_src 0 {vdd - 0.75}
rcp vcp_src vcp 10k

* REFERENCE AND CANCEL STAND-INS
* 8 Iu and Iu NMOS sinks under cascodes like the reference clamp's, bench currents with 100 MOhm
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

* timing values for the control section
vpclk pclk 0 {tclk}
vpe6 pe6 0 {e6}
vpe20 pe20 0 {e20}
vpe22 pe22 0 {e22}
vpend pend 0 {eend}
vperst perst 0 {erst}
vpstop pstop 0 {tstop}

xdut col ref can vint vth rst_int int_en can_en deint_en vdd 0 integrator

.control
set num_threads=1
let count_k16 = 0
let inj_int = vector(2)
let inj_deint = vector(2)
let reset_err = 0
let failures = 0
let run = 0

foreach k 16 1
  alterparam ksum = $k
  reset
  op
  let tstop = v(pstop)
  let tmax = v(pclk)/100
  save vint vth col ref pclk pe6 pe20 pe22 pend perst
  tran 10p $&tstop 0 $&tmax
  let tclk = v(pclk)[0]
  let t6 = v(pe6)[0] + 50p
  let t20 = v(pe20)[0]
  let t22 = v(pe22)[0] + 50p
  let tend = v(pend)[0]
  let trst = v(perst)[0]

  * samples on the straight parts of the ramp
  let tpre = t6 - tclk/4
  let ta = t6 + 2*tclk
  let tb = t6 + 12*tclk
  let tc = t20 + tclk/2
  let td = t22 - tclk/10
  let te = t22 + tclk
  let tf = t22 + 3*tclk
  let tg = t22 + 30*tclk
  let th = trst + 6*tclk
  let tdrop = tend - tclk/10
  foreach name vpre va vb vc vd ve vf vth_h vint_h vcol vlow vref vg
    let $name = -1e9
  end
  meas tran vpre find v(vint) at=$&tpre
  meas tran va find v(vint) at=$&ta
  meas tran vb find v(vint) at=$&tb
  meas tran vc find v(vint) at=$&tc
  meas tran vd find v(vint) at=$&td
  meas tran ve find v(vint) at=$&te
  meas tran vf find v(vint) at=$&tf
  meas tran vint_h find v(vint) at=$&th
  meas tran vth_h find v(vth) at=$&th
  meas tran vcol find v(col) at=$&td
  meas tran vlow find v(vint) at=$&tdrop
  meas tran vref find v(ref) at=$&tdrop
  if $k = 16
    meas tran vg find v(vint) at=$&tg
  else
    let vg = 0
  end
  foreach name vpre va vb vc vd ve vf vth_h vint_h vcol vlow vref vg
    if $name lt -1e8
      echo "measurement $name failed"
      let failures = failures + 1
    end
  end

  * one count from the reference ramp
  let count = (ve - vf)/2
  if $k = 16
    let count_k16 = (ve - vg)/29
    meas tran vpeak max v(vint)
    echo "vpeak_v = $&vpeak"
    let col_drop_mv = (vcol - vd)*1000
    echo "col_drop_mv = $&col_drop_mv"
  end
  let start_line = va + (va - vb)/(tb - ta)*(ta - t6)
  let int_end_line = vc + (vd - vc)/(td - tc)*(t22 - tc)
  let deint_line = ve + (ve - vf)/(tf - te)*(te - t22)
  let inj_int[run] = (start_line - vpre)/count_k16
  let inj_deint[run] = (deint_line - int_end_line)/count_k16
  let inj_start = inj_int[run]
  let inj_switch = inj_deint[run]
  echo "inj_int_count_k$k = $&inj_start"
  echo "inj_deint_count_k$k = $&inj_switch"
  let err = abs(vint_h - vth_h)
  if err gt reset_err
    let reset_err = err
  end
  let ref_drop_mv = (vlow - vref)*1000
  echo "ref_drop_mv_k$k = $&ref_drop_mv"
  let run = run + 1
end

if failures = 0
  let count_mv = count_k16*1000
  let reset_err_mv = reset_err*1000
  let inj_int_count = inj_int[0]
  if abs(inj_int[1]) gt abs(inj_int[0])
    let inj_int_count = inj_int[1]
  end
  let inj_deint_count = inj_deint[0]
  if abs(inj_deint[1]) gt abs(inj_deint[0])
    let inj_deint_count = inj_deint[1]
  end
  echo "count_mv = $&count_mv"
  echo "inj_int_count = $&inj_int_count"
  echo "inj_deint_count = $&inj_deint_count"
  echo "reset_err_mv = $&reset_err_mv"
end
.endc
.end
