ratio sweep: column and keep-alive currents in reference units at every trim setting and three integrator levels
.param nact = 0
.param rng = {fast}
.csparam vdd = {vdd}
.include $ROOT/benches/ratio_fixture.sp
* Direct Newton never converges from the default start here, so the operating points go
* straight to gmin stepping.
.options klu noopiter
.control
set num_threads=1
save i(vcolumn) i(vreference) i(vcancel)

* Sources are altered in place, so the deck is parsed once for all 21 points.

* LEVELS AT TRIM 7
* Zero and sixteen cells with the integrator's side at 0.70 (l0), 1.37 (l1) and last 1.00 V (l2),
* where the trim sweep runs.
foreach bit 0 1 2
  alter vtrim$bit dc = $&vdd
end
alter vtrim3 dc = 0
foreach point 0 1 2
  let levels = vector(3)
  let levels[0] = 0.70
  let levels[1] = 1.37
  let levels[2] = 1.00
  let side = levels[$point]
  alter vcolumn dc = $&side
  alter vreference dc = $&side
  alter vcancel dc = $&side
  foreach count 0 16
    let high = vdd*($count gt 0)
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      alter vact$cell dc = $&high
    end
    tran 1n 20n
    let last = length(time) - 1
    let unit = -i(vreference)[last]/8
    let column = i(vcolumn)[last]/unit
    if $count = 0
      let cancel = -i(vcancel)[last]/unit
      echo "keep_l$point = $&column"
      echo "cancel_l$point = $&cancel"
    else
      echo "full_l$point = $&column"
    end
  end
end

* SIXTEEN CELLS AT EVERY TRIM
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vact$cell dc = $&vdd
end
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bits = vector(4)
  let bits[0] = $code - 2*floor($code/2)
  let bits[1] = floor($code/2) - 2*floor($code/4)
  let bits[2] = floor($code/4) - 2*floor($code/8)
  let bits[3] = floor($code/8)
  foreach bit 0 1 2 3
    let pin = bits[$bit]*vdd
    alter vtrim$bit dc = $&pin
  end
  tran 1n 20n
  let last = length(time) - 1
  let unit = -i(vreference)[last]/8
  let full = i(vcolumn)[last]/unit
  echo "full_t$code = $&full"
end
quit
.endc
.end
