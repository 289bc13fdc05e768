* detector cells: refbuf, mixer and filter against the ref-to-fb delay

.param dly=1n vf0=0.082 vr0=0.08

* ref at 45 % duty, fb stand-in at 50 %, both behind 200 ohm
vref refsrc 0 pulse(0 {vdd} 0 40p 40p 1.76n 4n)
rref refsrc refin 200
vfb fbsrc 0 pulse(0 {vdd} {dly} 40p 40p 1.96n 4n)
rfb fbsrc fbin 200

* supplies per block
vbuf vddbuf 0 {vdd}
vmix vddmix 0 {vdd}
vflt vddflt 0 {vdd}

x1 refin a vddbuf 0 refbuf
x2 fbin b vddbuf 0 refbuf
x3 a b x xr vddmix 0 mixer
x4 x xr vfilt vrep vddflt 0 filter

* fineamp input gates, about 2 fF each
ngate1 vddflt vfilt vddflt vddflt pmos_slvt l=20n nfin=30
ngate2 vddflt vrep vddflt vddflt pmos_slvt l=20n nfin=30

.ic v(vfilt)={vf0} v(vrep)={vr0}
.options method=trap
.save v(vddmix) v(a) v(b) v(x) v(xr) v(vfilt) v(vrep) i(vbuf) i(vmix) i(vflt)

.control
let vrep_final = 0
let vf_final = 0
let den = 0
let ratio = 0
let vf = vector(9)
let delays = vector(9) * 0.2e-9 + 0.2e-9

* Quadrature run, long enough for the 80 ns replica pole. Both filters start a
* little off their answer, and three equally spaced cycle averages then give
* each pole and, by Aitken extrapolation, the settled level.
alterparam dly = 1n
reset
tran 1p 64n 0 1p uic

meas tran vr_1 avg v(vrep) from=28n to=32n
meas tran vr_2 avg v(vrep) from=44n to=48n
meas tran vr_3 avg v(vrep) from=60n to=64n
let den = vr_1 + vr_3 - 2 * vr_2
let vrep_final = vr_3
if abs(den) > 1e-5
  let vrep_final = (vr_1 * vr_3 - vr_2 * vr_2) / den
end
let ratio = (vr_3 - vr_2) / (vr_2 - vr_1)
let replica_pole_mhz = -1e-6 * ln(ratio) / (2 * pi * 16e-9)
echo replica_pole_mhz = $&replica_pole_mhz

meas tran vf_1 avg v(vfilt) from=8n to=12n
meas tran vf_2 avg v(vfilt) from=12n to=16n
meas tran vf_3 avg v(vfilt) from=16n to=20n
let ratio = (vf_3 - vf_2) / (vf_2 - vf_1)
let filter_pole_mhz = -1e-6 * ln(ratio) / (2 * pi * 4e-9)
echo filter_pole_mhz = $&filter_pole_mhz
meas tran vf_late avg v(vfilt) from=56n to=64n
let vf[4] = vf_late
meas tran vf_pp pp v(vfilt) from=60n to=64n
meas tran vr_pp pp v(vrep) from=60n to=64n
let vf_ripple_mv = vf_pp * 1000
let vr_ripple_mv = vr_pp * 1000
echo vfilt_ripple_500_mv = $&vf_ripple_mv
echo vrep_ripple_250_mv = $&vr_ripple_mv

* mixer levels in the last cycle (both high from 1.0 to 1.8 ns, both low from 3.0 to 4.0 ns)
meas tran vh_both_high avg v(x) from=61.3n to=61.6n
meas tran vh_both_low avg v(x) from=63.3n to=63.8n
meas tran vl_a_high avg v(x) from=60.3n to=60.8n
meas tran vl_b_high avg v(x) from=62.2n to=62.8n
meas tran vh_replica avg v(xr) from=61.5n to=62.8n
meas tran vl_replica avg v(xr) from=63.3n to=63.8n
let vh_both_high_mv = vh_both_high * 1000
let vh_both_low_mv = vh_both_low * 1000
let vh_replica_mv = vh_replica * 1000
let vl_mv = 500 * (vl_a_high + vl_b_high)
let vl_replica_mv = vl_replica * 1000
echo vh_both_high_mv = $&vh_both_high_mv
echo vh_both_low_mv = $&vh_both_low_mv
echo vh_replica_mv = $&vh_replica_mv
echo vl_mv = $&vl_mv
echo vl_replica_mv = $&vl_replica_mv

* supply currents
meas tran ibuf avg i(vbuf) from=56n to=64n
meas tran imix avg i(vmix) from=56n to=64n
meas tran iflt avg i(vflt) from=56n to=64n
meas tran vsupply avg v(vddmix) from=56n to=64n
let i_refbuf_each_ua = -0.5e6 * ibuf
let i_mixer_ua = -1e6 * imix
let i_filter_ua = -1e6 * iflt
let power_uw = (2 * i_refbuf_each_ua + i_mixer_ua + i_filter_ua) * vsupply
echo i_refbuf_each_ua = $&i_refbuf_each_ua
echo i_mixer_ua = $&i_mixer_ua
echo i_filter_ua = $&i_filter_ua
echo power_uw = $&power_uw
destroy all

* delay sweep, each run started near its answer
let vrep_now = vrep_final
alterparam vr0 = $&vrep_now
let vf_quad = vf[4]
foreach ps 200 400 600 800 1200 1400 1600 1800
  let dnow = $ps * 1e-12
  let guess = vf_quad - 0.088 * ($ps - 1000) / 1000
  alterparam dly = $&dnow
  alterparam vf0 = $&guess
  reset
  tran 1p 24n 0 1p uic
  meas tran vf_1 avg v(vfilt) from=12n to=16n
  meas tran vf_2 avg v(vfilt) from=16n to=20n
  meas tran vf_3 avg v(vfilt) from=20n to=24n
  let den = vf_1 + vf_3 - 2 * vf_2
  let vf_final = vf_3
  if abs(den) > 1e-5
    let vf_final = (vf_1 * vf_3 - vf_2 * vf_2) / den
  end
  let k = ($ps - 200) / 200
  let vf[k] = vf_final
  destroy all
end

* table, slope and locked point
let k = 0
foreach ps 200 400 600 800 1000 1200 1400 1600 1800
  let vf_mv = vf[k] * 1000
  echo vfilt_{$ps}ps_mv = $&vf_mv
  let k = k + 1
end
let vrep_mv = vrep_final * 1000
echo vrep_mv = $&vrep_mv
let slope = (vf[5] - vf[3]) / 0.4
let slope_mv_per_ns = slope * 1000
let dv_dd_mv = slope * 2 * 1000
let dv_dphase_mv_per_rad = slope * 4 / (2 * pi) * 1000
echo slope_mv_per_ns = $&slope_mv_per_ns
echo dv_dd_mv = $&dv_dd_mv
echo dv_dphase_mv_per_rad = $&dv_dphase_mv_per_rad
let lock_delay_ns = -1
let k = 0
while k < 8
  let va = vf[k] - vrep_final
  let vb = vf[k + 1] - vrep_final
  if va * vb <= 0
    let da = delays[k]
    let lock_delay_ns = (da + 0.2e-9 * va / (va - vb)) * 1e9
  end
  let k = k + 1
end
let lock_from_quadrature_ns = lock_delay_ns - 1
echo lock_delay_ns = $&lock_delay_ns
echo lock_from_quadrature_ns = $&lock_from_quadrature_ns
.endc
.end
