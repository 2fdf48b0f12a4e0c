sequencer conversion as kit transistor cells
.include $ROOT/build/sequencer.sp

* Pin drives
*   clk:   pulse source, 100 ps edges, 50 MHz, behind 1 kOhm
*   rst_n: PWL source behind 1 kOhm, low for the first 25 ns
*   start: PWL source behind 1 kOhm, high across the edge at 70 ns (E0)
*   cmp:   pulse source behind 1 kOhm, falls 2 ns after the rising edge of strobe N + 1 (E22 + N + 1)
*   act:   one PWL source behind 1 kOhm each, high from the start and low from the fourth strobe
*   outputs loaded by 5 fF each, the wire to the integrator switches and pins, and the held
*   activations by 15 fF, their wire along the core

.param strobes=20 period=20n tedge0=70n
.param tcmp_fall={tedge0 + (22 + strobes + 1)*period + 2n}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* DRIVES
vclk clksrc 0 pulse(0 {vdd} 10n 100p 100p 9.9n {period})
rclk clksrc clk 1k
vrst rstsrc 0 pwl(0 0 25n 0 25.1n {vdd})
rrst rstsrc rst_n 1k
vstart startsrc 0 pwl(0 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0)
rstart startsrc start 1k
vcmp cmpsrc 0 pulse({vdd} 0 {tcmp_fall} 100p 100p 1u 2u)
rcmp cmpsrc cmp 1k
vact actsrc 0 pwl(0 0 40n 0 40.1n {vdd} {tedge0 + 26*period} {vdd} {tedge0 + 26*period + 100p} 0)
ract0 actsrc act0 1k
ract1 actsrc act1 1k
ract2 actsrc act2 1k
ract3 actsrc act3 1k
ract4 actsrc act4 1k
ract5 actsrc act5 1k
ract6 actsrc act6 1k
ract7 actsrc act7 1k
ract8 actsrc act8 1k
ract9 actsrc act9 1k
ract10 actsrc act10 1k
ract11 actsrc act11 1k
ract12 actsrc act12 1k
ract13 actsrc act13 1k
ract14 actsrc act14 1k
ract15 actsrc act15 1k

* DEVICE UNDER TEST
xdut clk rst_n start cmp
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ rst_int int_en can_en deint_en code0 code1 code2 code3 code4 code5 done
+ act_held0 act_held1 act_held2 act_held3 act_held4 act_held5 act_held6 act_held7
+ act_held8 act_held9 act_held10 act_held11 act_held12 act_held13 act_held14 act_held15
+ vdd vss sequencer
cl_rst_int rst_int 0 5f
cl_int_en int_en 0 5f
cl_can_en can_en 0 5f
cl_deint_en deint_en 0 5f
cl_code0 code0 0 5f
cl_code1 code1 0 5f
cl_code2 code2 0 5f
cl_code3 code3 0 5f
cl_code4 code4 0 5f
cl_code5 code5 0 5f
cl_done done 0 5f
cl_act_held0 act_held0 0 15f
cl_act_held1 act_held1 0 15f
cl_act_held2 act_held2 0 15f
cl_act_held3 act_held3 0 15f
cl_act_held4 act_held4 0 15f
cl_act_held5 act_held5 0 15f
cl_act_held6 act_held6 0 15f
cl_act_held7 act_held7 0 15f
cl_act_held8 act_held8 0 15f
cl_act_held9 act_held9 0 15f
cl_act_held10 act_held10 0 15f
cl_act_held11 act_held11 0 15f
cl_act_held12 act_held12 0 15f
cl_act_held13 act_held13 0 15f
cl_act_held14 act_held14 0 15f
cl_act_held15 act_held15 0 15f

.control
set num_threads=1
save clk start done code0 code1 code2 code3 code4 code5 act_held0 vdd#branch
tran 200p 1.1u

let half = maximum(v(clk))/2
let tstart = -1
let tdone = -1
meas tran tstart when v(clk)=$&half rise=4
meas tran tdone when v(done)=$&half rise=1
if (tstart lt 0) or (tdone lt 0)
  echo "error: no start edge or no done"
  quit 1
end
let tconv_us = (tdone - tstart)*1e6
let tread = tdone + 5e-9

let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  let level = -1
  meas tran level find v($bit) at=$&tread
  if level lt -0.5
    echo "error: code bit $bit not read"
    quit 1
  end
  if level gt half
    let code = code + weight
  end
  let weight = 2*weight
end

let iavg = 0
meas tran iavg avg vdd#branch from=$&tstart to=$&tdone
let idd_ua = -iavg*1e6
* act falls four clocks into de-integration, so act_held0 must stay high until done and fall after it.
let tbefore = tdone - 2e-9
let tafter = tdone + 30e-9
let held_v = -1
let released_v = -1
meas tran held_v find v(act_held0) at=$&tbefore
meas tran released_v find v(act_held0) at=$&tafter
if (held_v lt -0.5) or (released_v lt -0.5)
  echo "error: act_held0 not read"
  quit 1
end

echo "code = $&code"
echo "tconv_us = $&tconv_us"
echo "idd_ua = $&idd_ua"
echo "act_held_before_done_v = $&held_v"
echo "act_held_after_done_v = $&released_v"
.endc
.end
