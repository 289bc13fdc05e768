* fineamp: share x against the input difference, gain, window edges and pole

.param itail_ref=10u coarse_ratio=7.4 vrep_level=0.08 vfilt_level=0.08 search_level=0

* the amplifier has its own supply so its current can be read
vdd vdd 0 {vdd}
vdd_amp vdd_amp 0 {vdd}
vrep vrep 0 {vrep_level}
vfilt vfilt 0 dc {vfilt_level} ac 1m
vsearch search 0 {search_level*vdd}

* tail from a PMOS mirror, the way the cdac sources it
iref tail_gate 0 {itail_ref}
ntail_d1 tail_mid tail_gate vdd vdd pmos_lvt l=20n nfin=4
ntail_d2 tail_gate tail_gate tail_mid vdd pmos_lvt l=20n nfin=4
ntail_o1 tail_omid tail_gate vdd vdd pmos_lvt l=20n nfin=4
ntail_o2 tail_out tail_gate tail_omid vdd pmos_lvt l=20n nfin=4
vitail tail_out itail 0

* ring control node: slvt diode that also takes the coarse current
icoarse coarse_gate 0 {itail_ref*coarse_ratio}
ncoarse_d coarse_gate coarse_gate vdd vdd pmos_lvt l=20n nfin=8
ncoarse_o ictl coarse_gate vdd vdd pmos_lvt l=20n nfin=8
nictl ictl ictl 0 0 nmos_slvt l=20n nfin=16
vifine ifine ictl 0

* wincmp input diodes
vwa wa wa_load 0
vwb wb wb_load 0
nwa wa_load wa_load 0 0 nmos_slvt l=20n nfin=4
nwb wb_load wb_load 0 0 nmos_slvt l=20n nfin=4

x1 vfilt vrep search itail ifine wa wb vdd_amp 0 fineamp

.control
set num_threads=1

* x against vdiff = vrep - vfilt at three tail currents
foreach tail 10 5 20
  alterparam itail_ref = {$tail * 1u}
  reset
  dc vfilt 0 0.2 0.5m
  let x = i(vifine) / (i(vitail) - i(vwa) - i(vwb))
  let xr = i(vwa) / (i(vwa) + i(vwb))
  let slope = -deriv(x)
  meas dc vfilt_mid when x=0.5
  meas dc vfilt_hi when x=0.63
  meas dc vfilt_lo when x=0.37
  meas dc vfilt_rhi when xr=0.63
  meas dc vfilt_rlo when xr=0.37
  meas dc slope_mid find slope when x=0.5
  meas dc x_zero find x at=0.08
  meas dc v_itail find v(itail) at=0.08
  meas dc i_itail find i(vitail) at=0.08
  meas dc v_ictl find v(ictl) at=0.08
  meas dc v_wa find v(wa) at=0.08
  meas dc i_amp find i(vdd_amp) at=0.08
  let g = slope_mid * 0.16
  let offset_mv = (0.08 - vfilt_mid) * 1000
  let edge_hi_mv = (0.08 - vfilt_hi) * 1000
  let edge_lo_mv = (0.08 - vfilt_lo) * 1000
  let replica_hi_mv = (0.08 - vfilt_rhi) * 1000
  let replica_lo_mv = (0.08 - vfilt_rlo) * 1000
  let tail_ua = i_itail * 1e6
  let supply_na = -i_amp * 1e9
  echo "tail_ua_t$tail = $&tail_ua"
  echo "x_zero_t$tail = $&x_zero"
  echo "g_t$tail = $&g"
  echo "slope_per_v_t$tail = $&slope_mid"
  echo "offset_mv_t$tail = $&offset_mv"
  echo "edge_hi_mv_t$tail = $&edge_hi_mv"
  echo "edge_lo_mv_t$tail = $&edge_lo_mv"
  echo "replica_hi_mv_t$tail = $&replica_hi_mv"
  echo "replica_lo_mv_t$tail = $&replica_lo_mv"
  echo "v_itail_t$tail = $&v_itail"
  echo "v_ictl_t$tail = $&v_ictl"
  echo "v_wa_t$tail = $&v_wa"
  echo "supply_na_t$tail = $&supply_na"
end

* x curve at the nominal tail, vdiff from -40 to 40 mV
alterparam itail_ref = 10u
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

* compliance: coarse current raised until ictl sits at 0.32 V
alterparam coarse_ratio = 13.6
reset
dc vfilt 0 0.2 0.5m
let x = i(vifine) / (i(vitail) - i(vwa) - i(vwb))
let slope = -deriv(x)
meas dc x_zero find x at=0.08
meas dc slope_mid find slope when x=0.5
meas dc v_ictl find v(ictl) at=0.08
let g = slope_mid * 0.16
echo "x_zero_ictl_high = $&x_zero"
echo "g_ictl_high = $&g"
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
let tau_ps = 1e12 / (2 * 3.14159265 * f_pole)
echo "gm_us = $&gm_us"
echo "pole_mhz = $&f_pole_mhz"
echo "tau_ps = $&tau_ps"
.endc

.end
