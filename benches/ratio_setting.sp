ratio setting: column and keep-alive currents in reference units at trim 7 and at one trim setting
.param nact = 0
.param rng = {fast}
.param setting = 7
.csparam vdd = {vdd}
.csparam setting_cs = {setting}
.include $ROOT/benches/ratio_fixture.sp
* Direct Newton never converges from the default start here, so the operating points go
* straight to gmin stepping.
.options klu noopiter
.control
set num_threads=1
save i(vcolumn) i(vreference)
let code = setting_cs

* KEEP-ALIVE AND SIXTEEN CELLS AT TRIM 7
foreach bit 0 1 2
  alter vtrim$bit dc = $&vdd
end
alter vtrim3 dc = 0
foreach count 0 16
  let high = vdd*($count gt 0)
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vact$cell dc = $&high
  end
  tran 1n 20n
  let last = length(time) - 1
  let unit = -i(vreference)[last]/8
  let column = i(vcolumn)[last]/unit
  echo "column_k$count = $&column"
end

* SIXTEEN CELLS AT THE SETTING
let bits = vector(4)
let bits[0] = code - 2*floor(code/2)
let bits[1] = floor(code/2) - 2*floor(code/4)
let bits[2] = floor(code/4) - 2*floor(code/8)
let bits[3] = floor(code/8)
foreach bit 0 1 2 3
  let pin = bits[$bit]*vdd
  alter vtrim$bit dc = $&pin
end
tran 1n 20n
let last = length(time) - 1
let unit = -i(vreference)[last]/8
let full = i(vcolumn)[last]/unit
echo "full_setting = $&full"
quit
.endc
.end
