cascode mirror ratio, trim steps and output range

.param iu = {fast > 0.5 ? 1u : 0.25u}
.param ksum = 16
.param vout = 0.67
.param vcpdrop = 0.75
.param tcode = 0

* SUPPLY
vdd vdd 0 {vdd}

* CLAMP STAND-IN
* The input is sunk by an NMOS cascode from a current source with 100 MOhm in parallel.
iin src 0 {(ksum + 1)*iu}
rin src 0 100meg
xcas ind vcas src 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcas vcas 0 0.8
vinm in ind 0

* CASCODE BIAS
* vcp from a source at vdd - 0.75 V through 10 kOhm
vcp vcpsrc 0 {vdd - vcpdrop}
rcp vcpsrc vcp 10k

* TRIM PINS
* each from a source through 1 kOhm
vt0 t0src 0 {vdd*(tcode - 2*floor(tcode/2))}
vt1 t1src 0 {vdd*(floor(tcode/2) - 2*floor(tcode/4))}
vt2 t2src 0 {vdd*(floor(tcode/4) - 2*floor(tcode/8))}
vt3 t3src 0 {vdd*floor(tcode/8)}
rt0 t0src trim0 1k
rt1 t1src trim1 1k
rt2 t2src trim2 1k
rt3 t3src trim3 1k

* OUTPUT
* held at the integrator's range, 0.67 V or 1.37 V
vout outn 0 {vout}
voutm out outn 0

xdut in out vcp trim0 trim1 trim2 trim3 vdd 0 cascode_mirror

.control
set num_threads=1
option noinit
let alpha = vector(16)
let spread = 0
let vcp_lo = 0
let vcp_hi = 10

* TRIM SWEEP AT 16 PRODUCTS, OUTPUT AT 0.67 V
let code = 0
while code lt 16
  alterparam tcode = $&code
  reset
  op
  let ratio = i(voutm)/i(vinm)
  let alpha[code] = ratio
  echo "alpha_t$&code = $&ratio"
  let code = code + 1
end
let steps = (alpha[1,15] - alpha[0,14])/alpha[0,14]*100
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"

* OUTPUT RANGE
* Both sums and both trim ends, output swept over the integrator's range.
foreach k 1 16
  foreach t 0 15
    alterparam ksum = $k
    alterparam tcode = $t
    reset
    dc vout 0.67 1.37 0.7
    let ratio = i(voutm)/i(vinm)
    let dev = abs(ratio[1]/ratio[0] - 1)*100
    if dev gt spread
      let spread = dev
    end
  end
end
echo "alpha_spread_pct = $&spread"

* CASCODE BIAS WINDOW
* Widest vcp range around vdd - 0.75 V that keeps the ratio within 0.2 %.
alterparam tcode = 0
foreach k 1 16
  foreach v 0.67 1.37
    alterparam ksum = $k
    alterparam vout = $v
    reset
    dc vcp 0.2 1.7 0.005
    let x = v(vcpsrc)
    let supply = v(vdd)
    let ratio = i(voutm)/i(vinm)
    let n = length(x)
    let center = floor((supply[0] - 0.75 - 0.2)/0.005 + 0.5)
    let nominal = ratio[center]
    let good = abs(ratio/nominal - 1) lt 0.002
    let j = center
    let next = j - 1
    while j gt 0
      if good[next] = 0
        break
      end
      let j = next
      let next = j - 1
    end
    if x[j] gt vcp_lo
      let vcp_lo = x[j]
    end
    let j = center
    let next = j + 1
    while j lt n - 1
      if good[next] = 0
        break
      end
      let j = next
      let next = j + 1
    end
    if x[j] lt vcp_hi
      let vcp_hi = x[j]
    end
  end
end
echo "vcp_min_v = $&vcp_lo"
echo "vcp_max_v = $&vcp_hi"
.endc
.end
