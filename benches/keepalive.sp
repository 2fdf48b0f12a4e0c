keepalive: column current against the cancel and reference currents, 0, 1 and 16 cells, integrator levels 0.7 to 1.37 V
.param nact = 0
.param rng = {fast}
.include $ROOT/benches/ratio_fixture.sp
.control
set num_threads=1
save i(vcolumn) i(vreference) i(vcancel)
foreach level 0.7 1.0 1.37
  foreach count 0 1 16
    alterparam nact = $count
    reset
    alter vcolumn dc = $level
    alter vreference dc = $level
    alter vcancel dc = $level
    tran 1n 20n
    let last = length(time) - 1
    let column = i(vcolumn)[last]
    let unit = -i(vreference)[last]/8
    let cancel = -i(vcancel)[last]/unit
    let ratio = column/unit
    echo "v$level k$count: col_units = $&ratio cancel_units = $&cancel"
  end
end
.endc
.end
