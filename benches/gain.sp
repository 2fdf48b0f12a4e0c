gain: column-to-reference current ratio at 16 active cells, trim fixed at the typical setting
.param nact = 16
.param rng = {fast}
.csparam range_first = {fast}
.include $ROOT/benches/ratio_fixture.sp
* Direct Newton never converges from the default start here, so the operating points go
* straight to gmin stepping.
.options noopiter
.control
set num_threads=1
save i(vcolumn) i(vreference)

* g = ((I16 - I0) / 16) / (Iref / 8), with the other range read from the same mismatch sample
let ratio = vector(2)
let levels = vector(2)
let levels[0] = range_first
let levels[1] = 1 - range_first
let index = 0
while index lt 2
  let level = levels[index]
  let column = vector(2)
  let position = 0
  foreach count 0 16
    alterparam nact = $count
    alterparam rng = $&level
    reset
    tran 1n 20n
    let last = length(time) - 1
    let column[position] = i(vcolumn)[last]
    let reference = -i(vreference)[last]
    let position = position + 1
  end
  let ratio[index] = ((column[1] - column[0]) / 16) / (reference / 8)
  let index = index + 1
end
let err_pct = 100 * (ratio[0] - 1)
let range_shift_pct = 100 * (ratio[1] - ratio[0])
echo "err_pct = $&err_pct"
echo "range_shift_pct = $&range_shift_pct"
.endc
.end
