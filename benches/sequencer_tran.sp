sequencer conversion as kit transistor cells
.include $ROOT/build/sequencer.sp

* Pin drives
*   clk:   pulse source, 100 ps edges, 50 MHz, behind 1 kOhm
*   rst_n: PWL source behind 1 kOhm, low for the first 25 ns
*   start: PWL source behind 1 kOhm, high across the edge at 70 ns (E0)
*   cmp:   pulse source behind 1 kOhm, falls 2 ns after the rising edge of strobe N + 1 (E22 + N + 1)
*   outputs loaded by 5 fF each, the wire to the integrator switches and pins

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

* DEVICE UNDER TEST
xdut clk rst_n start cmp rst_int int_en can_en deint_en code0 code1 code2 code3 code4 code5 done vdd vss sequencer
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

.control
set num_threads=1
save clk start done code0 code1 code2 code3 code4 code5 vdd#branch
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
echo "code = $&code"
echo "tconv_us = $&tconv_us"
echo "idd_ua = $&idd_ua"
.endc
.end
