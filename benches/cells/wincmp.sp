* wincmp: window thresholds as a share x, driven by the real fineamp on a slow vfilt ramp

.param itail_ref=10u coarse_ratio=7.4 vrep_level=0.08
.param span=45m tstart=8n tramp=320n
.param period=4n trf=40p width={0.45*period-trf}

* the comparator has its own supply so its current can be read
vdd vdd 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}
vrep vrep 0 {vrep_level}
vfilt vfilt 0 pwl(0 {vrep_level+span} {tstart} {vrep_level+span} {tstart+tramp} {vrep_level-span})
vsearch search 0 0

* ref at 45 % duty behind 200 ohm
vref ref_source 0 pulse(0 {vdd} 2n {trf} {trf} {width} {period})
rref ref_source ref 200

* tail from a PMOS mirror, the way the cdac sources it
iref tail_gate 0 {itail_ref}
ntail_d1 tail_mid tail_gate vdd vdd pmos_lvt l=20n nfin=4
ntail_d2 tail_gate tail_gate tail_mid vdd pmos_lvt l=20n nfin=4
ntail_o1 tail_omid tail_gate vdd vdd pmos_lvt l=20n nfin=4
ntail_o2 tail_out tail_gate tail_omid vdd pmos_lvt l=20n nfin=4
vitail tail_out itail 0

* ring control node
icoarse coarse_gate 0 {itail_ref*coarse_ratio}
ncoarse_d coarse_gate coarse_gate vdd vdd pmos_lvt l=20n nfin=8
ncoarse_o ictl coarse_gate vdd vdd pmos_lvt l=20n nfin=8
nictl ictl ictl 0 0 nmos_slvt l=20n nfin=16

x1 vfilt vrep search itail ifine wa_amp wb_amp vdd 0 fineamp
vifine ifine ictl 0
vwa wa_amp wa 0
vwb wb_amp wb 0
x2 wa wb ref fine_hi fine_lo vdd_cmp 0 wincmp

* logic inputs
nhi_n hi_load fine_hi 0 0 nmos_lvt l=20n nfin=1
nhi_p hi_load fine_hi vdd vdd pmos_lvt l=20n nfin=1
nlo_n lo_load fine_lo 0 0 nmos_lvt l=20n nfin=1
nlo_p lo_load fine_lo vdd vdd pmos_lvt l=20n nfin=1

.options method=trap

.control
set num_threads=1

* slow ramp of vfilt: x rises through both edges
tran 5p 330n 0 1p
meas tran t_lo when v(fine_lo)=0.35 fall=last
meas tran t_hi when v(fine_hi)=0.35 rise=last
meas tran i_cmp avg i(vdd_cmp) from=8n to=328n
meas tran v_supply find v(vdd_cmp) at=8n

* full swing away from the edges; the two cycles next to a trip may resolve slowly
let lo_settled = t_lo - 8n
let hi_settled = t_hi + 8n
meas tran hi_max max v(fine_hi) from=10n to=$&lo_settled
meas tran lo_min min v(fine_lo) from=10n to=$&lo_settled
meas tran hi_min min v(fine_hi) from=$&hi_settled to=330n

* the decision was taken at the last ref edge before the output moved
let edge_lo = 2.02n + floor((t_lo - 2.02n) / 4n) * 4n
let edge_hi = 2.02n + floor((t_hi - 2.02n) / 4n) * 4n
let delay_lo = t_lo - edge_lo
let delay_hi = t_hi - edge_hi
meas tran vfilt_lo find v(vfilt) at=$&edge_lo
meas tran vfilt_hi find v(vfilt) at=$&edge_hi
let power_uw = -i_cmp * v_supply * 1e6
let delay_lo_ps = delay_lo * 1e12
let delay_hi_ps = delay_hi * 1e12
let vdiff_lo_mv = (0.08 - vfilt_lo) * 1000
let vdiff_hi_mv = (0.08 - vfilt_hi) * 1000
echo "vdiff_lo_mv = $&vdiff_lo_mv"
echo "vdiff_hi_mv = $&vdiff_hi_mv"
echo "delay_lo_ps = $&delay_lo_ps"
echo "delay_hi_ps = $&delay_hi_ps"
echo "power_uw = $&power_uw"
echo "fine_hi_low_max_v = $&hi_max"
echo "fine_lo_high_min_v = $&lo_min"
echo "fine_hi_high_min_v = $&hi_min"
set sample_lo = $&vfilt_lo
set sample_hi = $&vfilt_hi

* map the sampled vfilt to x through the DC curve
dc vfilt 0 0.2 0.25m
let xr = i(vwa) / (i(vwa) + i(vwb))
let x = i(vifine) / (i(vitail) - i(vwa) - i(vwb))
meas dc x_lo find xr at=$sample_lo
meas dc x_hi find xr at=$sample_hi
meas dc x_main_lo find x at=$sample_lo
meas dc x_main_hi find x at=$sample_hi
meas dc ia_mid find i(vwa) at=0.08
meas dc ib_mid find i(vwb) at=0.08
meas dc v_wa find v(wa) at=0.08

let ia_ua = ia_mid * 1e6
let ib_ua = ib_mid * 1e6
echo "x_lo = $&x_lo"
echo "x_hi = $&x_hi"
echo "x_main_lo = $&x_main_lo"
echo "x_main_hi = $&x_main_hi"
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
echo "v_wa = $&v_wa"
.endc

.end
