keepalive: column current in reference units at 0, 1 and 16 cells, with the cancel stack, integrator levels 0.7, 1.0 and 1.37 V
.param nact = 0
.param rng = {fast}
.include $ROOT/benches/ratio_fixture.sp
.control
set num_threads=1
save i(vcolumn) i(vreference) i(vcancel)
let ratio = vector(3)
let keep = vector(3)
let cancel = vector(3)
let position = 0
foreach level 0.7 1.0 1.37
  let column = vector(2)
  let slot = 0
  foreach count 0 16
    alterparam nact = $count
    reset
    alter vcolumn dc = $level
    alter vreference dc = $level
    alter vcancel dc = $level
    tran 1n 20n
    let last = length(time) - 1
    let unit = -i(vreference)[last]/8
    let column[slot] = i(vcolumn)[last]/unit
    let cancel[position] = -i(vcancel)[last]/unit
    let slot = slot + 1
  end
  let ratio[position] = (column[1] - column[0])/16
  let keep[position] = column[0]
  let position = position + 1
end

* the gain bench's ratio at 1.0 V, and its change at the ends of the integrator's range
let ratio_mid = ratio[1]
let keep_units = keep[1]
let cancel_units = cancel[1]
let low_pct = 100*(ratio[0]/ratio[1] - 1)
let top_pct = 100*(ratio[2]/ratio[1] - 1)
echo "ratio = $&ratio_mid"
echo "keep_units = $&keep_units"
echo "cancel_units = $&cancel_units"
echo "ratio_0v70_pct = $&low_pct"
echo "ratio_1v37_pct = $&top_pct"
.endc
.end
