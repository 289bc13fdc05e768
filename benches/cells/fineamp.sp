* fineamp: share x against the input difference, window edges, range, headroom, search and pole

.param itail_ref=14u coarse_ratio=7.4 vrep_level=0.08 vfilt_level=0.08 search_level=0

* the amplifier has its own supply so its current can be read
vdd vdd 0 {vdd}
vdd_amp vdd_amp 0 {vdd}
vrep vrep 0 {vrep_level}
vfilt vfilt 0 dc {vfilt_level} ac 1m
vsearch search 0 {search_level*vdd}
ven en 0 {vdd}
vclk clk 0 0

* tail from a PMOS mirror, the way the cdac sources it
iref tail_gate 0 {itail_ref}
ntail_d1 tail_mid tail_gate vdd vdd pmos_lvt l=20n nfin=4
ntail_d2 tail_gate tail_gate tail_mid vdd pmos_lvt l=20n nfin=4
ntail_o1 tail_omid tail_gate vdd vdd pmos_lvt l=20n nfin=4
ntail_o2 tail_out tail_gate tail_omid vdd pmos_lvt l=20n nfin=4
vitail tail_out itail 0

* next stages: the ring's ictl diode carrying the coarse current, and the comparator inputs
icoarse coarse_gate 0 {itail_ref*coarse_ratio}
ncoarse_d coarse_gate coarse_gate vdd vdd pmos_lvt l=20n nfin=8
ncoarse_o ictl coarse_gate vdd vdd pmos_lvt l=20n nfin=8
xring ictl en out1 out2 out3 vdd 0 ring
vifine ifine ictl 0
vwa wa wa_in 0
vwb wb wb_in 0
xcmp wa_in wb_in clk fine_hi fine_lo vdd 0 wincmp

x1 vfilt vrep search itail ifine wa wb vdd_amp 0 fineamp

.control
set num_threads=1

* x against vdiff = vrep - vfilt at low, middle and high tail
foreach tail 5 14 40
  alterparam itail_ref = {$tail * 1u}
  reset
  dc vfilt 0.02 0.14 0.25m
  let x = i(vifine) / (i(vitail) - i(vwa) - i(vwb))
  let xr = i(vwa) / (i(vwa) + i(vwb))
  let slope = -deriv(x)
  let slope_r = -deriv(xr)
  meas dc vfilt_mid when x=0.5
  meas dc vfilt_rhi when xr=0.63
  meas dc vfilt_rlo when xr=0.37
  meas dc slope_mid find slope at=0.08
  meas dc slope_rep find slope_r at=0.08
  meas dc x_zero find x at=0.08
  meas dc x_lowest find x at=0.14
  meas dc x_highest find x at=0.02
  meas dc v_itail find v(itail) at=0.08
  meas dc i_itail find i(vitail) at=0.08
  meas dc v_ictl find v(ictl) at=0.08
  meas dc v_wa find v(wa) at=0.08
  meas dc i_amp find i(vdd_amp) at=0.08
  let offset_mv = (0.08 - vfilt_mid) * 1000
  let window_hi_mv = (0.08 - vfilt_rhi) * 1000
  let window_lo_mv = (0.08 - vfilt_rlo) * 1000
  let tail_ua = i_itail * 1e6
  let supply_ua = -i_amp * 1e6
  let tail_room = vdd - v_itail
  echo "tail_ua_t$tail = $&tail_ua"
  echo "slope_per_v_t$tail = $&slope_mid"
  echo "window_slope_per_v_t$tail = $&slope_rep"
  echo "x_zero_t$tail = $&x_zero"
  echo "x_at_minus60mv_t$tail = $&x_lowest"
  echo "x_at_plus60mv_t$tail = $&x_highest"
  echo "offset_mv_t$tail = $&offset_mv"
  echo "window_hi_mv_t$tail = $&window_hi_mv"
  echo "window_lo_mv_t$tail = $&window_lo_mv"
  echo "v_itail_t$tail = $&v_itail"
  echo "tail_room_t$tail = $&tail_room"
  echo "v_ictl_t$tail = $&v_ictl"
  echo "v_wa_t$tail = $&v_wa"
  echo "supply_ua_t$tail = $&supply_ua"
end

* The slope scales as 1/vrep, so slope times vrep holds while the mixer level moves.
alterparam itail_ref = 14u
foreach level 70 95
  alterparam vrep_level = {$level * 1m}
  reset
  dc vfilt 0.02 0.14 0.25m
  let xr = i(vwa) / (i(vwa) + i(vwb))
  let slope_r = -deriv(xr)
  let at = $level * 1m
  meas dc slope_at find slope_r at=$&at
  let product = slope_at * $level * 1m
  echo "window_slope_per_v_vrep$level = $&slope_at"
  echo "slope_times_vrep_vrep$level = $&product"
end
alterparam vrep_level = 0.08

* x curve at the middle tail, vdiff from -40 to 40 mV
reset
dc vfilt 0 0.2 0.5m
let x = i(vifine) / (i(vitail) - i(vwa) - i(vwb))
foreach mv 40 30 20 10
  let point = 0.08 + $mv * 1m
  meas dc x_point find x at=$&point
  echo "x_vdiff_minus_$mv = $&x_point"
end
foreach mv 0 10 20 30 40
  let point = 0.08 - $mv * 1m
  meas dc x_point find x at=$&point
  echo "x_vdiff_plus_$mv = $&x_point"
end

* compliance: coarse current nearly doubled, ictl near its top
alterparam coarse_ratio = 13.6
reset
dc vfilt 0.02 0.14 0.25m
let x = i(vifine) / (i(vitail) - i(vwa) - i(vwb))
let slope = -deriv(x)
meas dc x_zero find x at=0.08
meas dc slope_mid find slope at=0.08
meas dc v_ictl find v(ictl) at=0.08
echo "x_zero_ictl_high = $&x_zero"
echo "slope_per_v_ictl_high = $&slope_mid"
echo "v_ictl_high = $&v_ictl"

* search: vfilt at both ends of its range must leave x at the replica level
alterparam coarse_ratio = 7.4
alterparam search_level = 1
reset
dc vfilt 0.03 0.25 0.22
let x = i(vifine) / (i(vitail) - i(vwa) - i(vwb))
let load_na = abs(i(vfilt)) * 1e9
meas dc x_search_low find x at=0.03
meas dc x_search_high find x at=0.25
meas dc vfilt_load_na max load_na
echo "x_search_low = $&x_search_low"
echo "x_search_high = $&x_search_high"
echo "vfilt_load_na = $&vfilt_load_na"

* small-signal pole from vfilt to ifine
alterparam search_level = 0
reset
ac dec 40 1meg 20g
let mag = abs(i(vifine))
meas ac mag_low find mag at=1meg
let corner_level = mag_low / sqrt(2)
meas ac f_pole when mag=$&corner_level
let gm_us = mag_low / 1m * 1e6
let f_pole_mhz = f_pole / 1e6
echo "gm_us = $&gm_us"
echo "pole_mhz = $&f_pole_mhz"

* CPU seconds of this ngspice run, read from /proc through the shell that runs the line
shell python3 -c "import os; p = open('/proc/%d/stat' % os.getppid()).read().split()[3]; f = open('/proc/' + p + '/stat').read().split(); print(); print('cpu_seconds', '=', round((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'), 1))"
.endc

.end
