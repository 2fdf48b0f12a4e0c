drift: column-to-reference current ratio at -40 C and 125 C, trim fixed at the typical setting
.param nact = 16
.param rng = {fast}
.include $ROOT/benches/ratio_fixture.sp
.control
set num_threads=1
save i(vcolumn) i(vreference)

* g = ((I16 - I0) / 16) / (Iref / 8) at each temperature, the corner's process and supply
let ratio = vector(2)
let index = 0
foreach temperature -40 125
  let column = vector(2)
  let position = 0
  foreach count 0 16
    alterparam nact = $count
    reset
    option temp = $temperature
    tran 1n 20n
    let last = length(time) - 1
    let column[position] = i(vcolumn)[last]
    let reference = -i(vreference)[last]
    let position = position + 1
  end
  let ratio[index] = ((column[1] - column[0]) / 16) / (reference / 8)
  let index = index + 1
end
let gain_pct = 100 * (ratio[1] - ratio[0]) / ratio[0]
let ratio_cold = ratio[0]
let ratio_hot = ratio[1]
echo "gain_pct = $&gain_pct"
echo "ratio_cold = $&ratio_cold"
echo "ratio_hot = $&ratio_hot"
.endc
.end
