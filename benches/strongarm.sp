strongarm comparator decision delay, hold and kickback

* Pin drives
*   clk: pulse source, 100 ps edges, 50 MHz, behind 1 kOhm (the column clock)
*   inn: 0.70 V source behind 1 kOhm (the chip's vth pin)
*   inp: PWL source behind 1 kOhm with 8 pF to ground (the integrator capacitor)
*   q:   loaded by the D input of a sky130_fd_sc_hd__dfrtn_1, as in the sequencer

* CASES
* Offsets of inp from inn, one strobe each. The sign alternates so that q toggles on every
* measured strobe. d0 is a settling strobe and is not counted.
.param d0=-20m d1=1m d2=-1m d3=20m d4=-1m d5=1m d6=-20m d7=1m d8=-20m d9=20m d10=-20m

* The source steps 2.3 ns after each rising edge, once the decision is latched, to a
* pre-emphasis level and 2 ns later to the target, so the 8 ns RC of the inp node lands on
* the target 15.6 ns before the next strobe.
.param vcm=0.70 a={exp(-2/8)}
.param p1={(d1-a*d0)/(1-a)} p2={(d2-a*d1)/(1-a)} p3={(d3-a*d2)/(1-a)} p4={(d4-a*d3)/(1-a)}
.param p5={(d5-a*d4)/(1-a)} p6={(d6-a*d5)/(1-a)} p7={(d7-a*d6)/(1-a)} p8={(d8-a*d7)/(1-a)}
.param p9={(d9-a*d8)/(1-a)} p10={(d10-a*d9)/(1-a)}

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clksrc clk 1k

* INPUTS
vinn innsrc 0 {vcm}
rinn innsrc inn 1k
vinp inpsrc 0 pwl(0 {vcm+d0}
+ 12.3n {vcm+d0} 12.4n {vcm+p1} 14.3n {vcm+p1} 14.4n {vcm+d1}
+ 32.3n {vcm+d1} 32.4n {vcm+p2} 34.3n {vcm+p2} 34.4n {vcm+d2}
+ 52.3n {vcm+d2} 52.4n {vcm+p3} 54.3n {vcm+p3} 54.4n {vcm+d3}
+ 72.3n {vcm+d3} 72.4n {vcm+p4} 74.3n {vcm+p4} 74.4n {vcm+d4}
+ 92.3n {vcm+d4} 92.4n {vcm+p5} 94.3n {vcm+p5} 94.4n {vcm+d5}
+ 112.3n {vcm+d5} 112.4n {vcm+p6} 114.3n {vcm+p6} 114.4n {vcm+d6}
+ 132.3n {vcm+d6} 132.4n {vcm+p7} 134.3n {vcm+p7} 134.4n {vcm+d7}
+ 152.3n {vcm+d7} 152.4n {vcm+p8} 154.3n {vcm+p8} 154.4n {vcm+d8}
+ 172.3n {vcm+d8} 172.4n {vcm+p9} 174.3n {vcm+p9} 174.4n {vcm+d9}
+ 192.3n {vcm+d9} 192.4n {vcm+p10} 194.3n {vcm+p10} 194.4n {vcm+d10})
rinp inpsrc inp 1k
cint inp 0 8p

* DEVICE UNDER TEST AND LOAD
xdut inp inn clk q vdd vss strongarm
vrst rstsrc 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rstsrc rst_n 1k
xload clk q rst_n vss vss vddl vddl qff sky130_fd_sc_hd__dfrtn_1

* The latch starts at q = 0, the opposite of the first counted decision.
.ic v(xdut.qs)=0 v(xdut.qr)={vdd}

.control
set num_threads=1
save clk q qff inp inn vdd#branch
tran 10p 232n

let vsup = maximum(v(clk))
let half = vsup/2
let offset = vector(11)
let offset[0] = -20
let offset[1] = 1
let offset[2] = -1
let offset[3] = 20
let offset[4] = -1
let offset[5] = 1
let offset[6] = -20
let offset[7] = 1
let offset[8] = -20
let offset[9] = 20
let offset[10] = -20

let errors = 0
let hold_ok = 1
let kick_max = 0
let worst_delay = 0
let k = 1
while k le 10
  let trise = 10e-9 + 20e-9*k
  let tfall = trise + 10e-9
  let tnext = trise + 19.9e-9
  let twin = trise - 2e-9
  let tdec = trise + 9e-9
  let tkick = trise + 2e-9
  let want = offset[k] gt 0

  let dly = -1
  meas tran dly trig v(clk) val=$&half td=$&twin rise=1 targ v(q) val=$&half td=$&twin cross=1
  if dly lt 0
    let errors = errors + 1
    let dly = 99e-9
  end
  let delay_ns = dly*1e9
  echo "delay_ns = $&delay_ns"
  if dly gt worst_delay
    let worst_delay = dly
  end

  let qdec = -1
  meas tran qdec find v(q) at=$&tdec
  if qdec lt -0.5
    let errors = errors + 1
  else
    if (qdec gt half) ne want
      let errors = errors + 1
    end
  end

  let qlow = -1
  let qhigh = -1
  let qsampled = -1
  meas tran qlow min v(q) from=$&tfall to=$&tnext
  meas tran qhigh max v(q) from=$&tfall to=$&tnext
  meas tran qsampled find v(qff) at=$&tnext
  if (qlow lt -0.5) or (qhigh lt -0.5) or (qsampled lt -0.5)
    let hold_ok = 0
  else
    if want
      if (qlow lt 0.9*vsup) or (qsampled lt half)
        let hold_ok = 0
      end
    else
      if (qhigh gt 0.1*vsup) or (qsampled gt half)
        let hold_ok = 0
      end
    end
  end

  let vbefore = -1
  let vtop = -1
  let vbottom = -1
  meas tran vbefore find v(inp) at=$&trise
  meas tran vtop max v(inp) from=$&trise to=$&tkick
  meas tran vbottom min v(inp) from=$&trise to=$&tkick
  if (vbefore lt -0.5) or (vtop lt -0.5) or (vbottom lt -0.5)
    let errors = errors + 1
  else
    let kick = 1e3*(vtop - vbefore)
    if (vbefore - vbottom)*1e3 gt kick
      let kick = 1e3*(vbefore - vbottom)
    end
    if kick gt kick_max
      let kick_max = kick
    end
  end

  let vneg = -1
  meas tran vneg find v(inn) at=$&trise
  if vneg lt -0.5
    let errors = errors + 1
  end
  let vin_mv = 1e3*(vbefore - vneg)
  echo "vin_mv = $&vin_mv"

  let k = k + 1
end

let iavg = 0
meas tran iavg avg i(vdd) from=30n to=230n
let idd_ua = -iavg*1e6
let delay_max_ns = worst_delay*1e9
echo "delay_max_ns = $&delay_max_ns"
echo "hold_ok = $&hold_ok"
echo "errors = $&errors"
echo "kick_mv = $&kick_max"
echo "idd_ua = $&idd_ua"
.endc
.end
