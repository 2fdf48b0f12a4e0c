column noise: output current noise of cells, clamp and mirror at 16 active cells, .noise
.param nact = 16
.param rng = {fast}
* SUPPLY
vsup vdd 0 {vdd}

* BIAS
* iref: the chip's bias sink draws 1.0 uA out of the pin, 100 MOhm and 1 pF of its own.
xbias iref range vb vbp vcp vcn vdd 0 replica_bias
ibias iref 0 1u
ribias iref 0 100meg
cibias iref 0 1p
vrange range_source 0 {rng * vdd}
rrange range_source range 1k

* CORE
xcore col_cd col_amp col_amp ref_cd can_cd vb vb vbp vcn
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wbl wblb vdd 0 column_core

.include $ROOT/benches/activations.sp

.include $ROOT/benches/write_ones.sp

* MIRROR
xmirror col_cd col_out vcp trim0 trim1 trim2 trim3 vdd 0 cascode_mirror
.include $ROOT/benches/trim_pins.sp

* INTEGRATOR LEVEL
* The integrator holds the mirror output and the reference drain near mid-range (1.0 V) through its
* steering switches, so both currents are read from sources at that level.
vcolumn col_out 0 1.0
vreference ref_cd 0 1.0
vcancel can_cd 0 1.0

* WIRING ESTIMATES
cw_col_cd col_cd 0 15f
cw_vb vb 0 40f
cw_vbp vbp 0 30f
cw_vcp vcp 0 20f
cw_vcn vcn 0 20f

* NOISE INPUT
* .noise needs an input with an AC value; only the output density is used.
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1k

* CURRENT SENSE
* 1 V an ampere, so the output noise reads in A/rtHz
hsense sense 0 vcolumn 1
rsense sense 0 1meg

.control
set num_threads=1
noise v(sense) vnoisein dec 10 1k 10g
setplot noise1
let density = onoise_spectrum
let frequency_hz = frequency
set wr_singlescale
set wr_vecnames
wrdata column_noise.dat density
let points = length(frequency)
echo "noise_points = $&points"
quit
.endc
.end
