* divider: tspc2 into counter, fb into one mixer-input load

.param fclk=8e9 offset=0
.param ratio1a=1 ratio0a=0 ratio1b=1 ratio0b=0 tswitch=1u
.param period={1/fclk}

* separate supplies so each cell reads its own current
vtspc vdd_tspc 0 {vdd}
vcount vdd_count 0 {vdd}
vload vdd_load 0 {vdd}

* Ring tap stand-in: the ring's stage 1 node, traced over one period at 18.35 GHz
* (ff_0p735v_m40c at 125 C, tspc2 on out1) and scaled to each run's period and vdd,
* drives a copy of the ring's out1 buffer, so the tap has the ring's own edges, duty
* and drive. The trace starts at its low level, because from mid-rail there was no
* operating point at ss, -40 C. offset lifts the stage node to shorten the tap's high phase.
vstage stage_raw 0 pwl(
+ {0*period} {0.003*vdd} {0.05*period} {0.008*vdd} {0.1*period} {0.086*vdd} {0.15*period} {0.212*vdd}
+ {0.2*period} {0.328*vdd} {0.25*period} {0.415*vdd} {0.3*period} {0.474*vdd} {0.35*period} {0.51*vdd}
+ {0.4*period} {0.523*vdd} {0.45*period} {0.573*vdd} {0.5*period} {0.635*vdd} {0.55*period} {0.673*vdd}
+ {0.6*period} {0.653*vdd} {0.65*period} {0.547*vdd} {0.7*period} {0.331*vdd} {0.75*period} {0.077*vdd}
+ {0.8*period} {0.038*vdd} {0.85*period} {0.027*vdd} {0.9*period} {0.018*vdd} {0.95*period} {0.01*vdd}
+ {1*period} {0.003*vdd}) r=0
voffset stage stage_raw {offset*vdd}
vtap vdd_tap 0 {vdd}
ntap_n clk stage 0 0 nmos_slvt l=20n nfin=3
ntap_p clk stage vdd_tap vdd_tap pmos_lvt l=20n nfin=2
cclk clk 0 {cwire}

* ratio pins, switched live at tswitch in the two switch runs
vratio1 ratio1 0 pwl(0 {vdd*ratio1a} {tswitch} {vdd*ratio1a} {tswitch+20p} {vdd*ratio1b})
vratio0 ratio0 0 pwl(0 {vdd*ratio0a} {tswitch} {vdd*ratio0a} {tswitch+20p} {vdd*ratio0b})

x1 clk half vdd_tspc 0 tspc2
x2 half ratio1 ratio0 fb vdd_count 0 counter

* mixer input stand-in: inverter of 2/3 fins
nload_n fb_load fb 0 0 nmos_lvt l=20n nfin=2
nload_p fb_load fb vdd_load vdd_load pmos_lvt l=20n nfin=3
cload fb_load 0 {cwire}

* Every run powers up in states the logic never uses: contradictory keeper
* loops in every flop, and the state counter at 000, which ratios 0 and 1 skip.
.ic v(x1.fbk)=0 v(x1.n1)=0 v(x1.n2)=0
.ic v(x2.bit0_m)=0 v(x2.bit0_mb)=0 v(x2.bit0_s)=0 v(x2.q0)=0
.ic v(x2.bit1_m)=0 v(x2.bit1_mb)=0 v(x2.bit1_s)=0 v(x2.q1)=0
.ic v(x2.bit2_m)=0 v(x2.bit2_mb)=0 v(x2.bit2_s)=0 v(x2.q2)=0
.ic v(x2.tog_m)=0 v(x2.tog_mb)=0 v(x2.tog_s)=1 v(x2.t)=1

.options method=trap

.control

* 8 GHz, ratio 2. The step is held to 50 or more a cycle of the tap: 2 ps up to 8 GHz,
* 1 ps at 14 GHz and 0.5 ps at 18 GHz.
tran 2p 9.5n
rusage time
meas tran vdd_level find v(vdd_count) at=1p
let level = vdd_level / 2
set level = "$&level"
let low = 0.2 * vdd_level
let high = 0.8 * vdd_level
set low = "$&low"
set high = "$&high"
meas tran rise_a when v(fb)=$level rise=2
meas tran fall_a when v(fb)=$level fall=1 td=$&rise_a
meas tran next_a when v(fb)=$level rise=1 td=$&fall_a
meas tran half_a when v(half)=$level rise=5
meas tran clk_a when v(clk)=$level rise=5
meas tran itspc avg i(vtspc) from=$&rise_a to=$&next_a
meas tran icount avg i(vcount) from=$&rise_a to=$&next_a
let clock = 1 / 8e9
let fb_period_r2_ns = 1e9 * (next_a - rise_a)
let fb_cycles_r2 = (next_a - rise_a) / clock
let fb_duty_r2_pct = 100 * (fall_a - rise_a) / (next_a - rise_a)

* Delay from the clk edge that starts it to the fb edge. Both cells are
* rising-edge and faster than their own period, so each lag is taken modulo
* the period of its own clock.
let lag_count = rise_a - half_a
let lag_count = lag_count - 2 * clock * floor(lag_count / (2 * clock))
let lag_tspc = rise_a - lag_count - clk_a
let lag_tspc = lag_tspc - clock * floor(lag_tspc / clock)
let delay_clk_fb_ps = 1e12 * (lag_tspc + lag_count)
let delay_half_fb_ps = 1e12 * lag_count
let i_tspc_ua = -1e6 * itspc
let i_counter_ua = -1e6 * icount
echo "fb_period_r2_ns = $&fb_period_r2_ns"
echo "fb_cycles_r2 = $&fb_cycles_r2"
echo "fb_duty_r2_pct = $&fb_duty_r2_pct"
echo "delay_clk_fb_ps = $&delay_clk_fb_ps"
echo "delay_half_fb_ps = $&delay_half_fb_ps"
echo "i_tspc_ua = $&i_tspc_ua"
echo "i_counter_ua = $&i_counter_ua"

* 7 GHz, ratio 1
alterparam fclk=7e9
alterparam ratio1a=0
alterparam ratio0a=1
alterparam ratio1b=0
alterparam ratio0b=1
reset
tran 2p 9.5n
rusage time
meas tran rise_b when v(fb)=$level rise=2
meas tran fall_b when v(fb)=$level fall=1 td=$&rise_b
meas tran next_b when v(fb)=$level rise=1 td=$&fall_b
let fb_cycles_r1 = (next_b - rise_b) * 7e9
let fb_duty_r1_pct = 100 * (fall_b - rise_b) / (next_b - rise_b)
echo "fb_cycles_r1 = $&fb_cycles_r1"
echo "fb_duty_r1_pct = $&fb_duty_r1_pct"

* 6 GHz, ratio 0
alterparam fclk=6e9
alterparam ratio0a=0
alterparam ratio0b=0
reset
tran 2p 9.5n
rusage time
meas tran rise_c when v(fb)=$level rise=2
meas tran fall_c when v(fb)=$level fall=1 td=$&rise_c
meas tran next_c when v(fb)=$level rise=1 td=$&fall_c
let fb_cycles_r0 = (next_c - rise_c) * 6e9
let fb_duty_r0_pct = 100 * (fall_c - rise_c) / (next_c - rise_c)
echo "fb_cycles_r0 = $&fb_cycles_r0"
echo "fb_duty_r0_pct = $&fb_duty_r0_pct"

* 14 GHz, ratio 2, with the tap's high phase cut to about 40 %
alterparam fclk=14e9
alterparam offset=0.2
alterparam ratio1a=1
alterparam ratio1b=1
reset
tran 1p 6n
rusage time
meas tran rise_d when v(fb)=$level rise=2
meas tran fall_d when v(fb)=$level fall=1 td=$&rise_d
meas tran next_d when v(fb)=$level rise=1 td=$&fall_d
meas tran clk_rise_d when v(clk)=$level rise=20
meas tran clk_fall_d when v(clk)=$level fall=1 td=$&clk_rise_d
let fb_cycles_14g = (next_d - rise_d) * 14e9
let fb_duty_14g_pct = 100 * (fall_d - rise_d) / (next_d - rise_d)
let clk_duty_14g_pct = 100 * (clk_fall_d - clk_rise_d) * 14e9
echo "fb_cycles_14g = $&fb_cycles_14g"
echo "clk_duty_14g_pct = $&clk_duty_14g_pct"
echo "fb_duty_14g_pct = $&fb_duty_14g_pct"

* 8 GHz, ratio 1 switched to ratio 0 at 4 ns
alterparam fclk=8e9
alterparam offset=0
alterparam ratio1a=0
alterparam ratio0a=1
alterparam ratio1b=0
alterparam ratio0b=0
alterparam tswitch=4n
reset
tran 2p 14n
rusage time
meas tran rise_e when v(fb)=$level rise=1 td=8n
meas tran fall_e when v(fb)=$level fall=1 td=$&rise_e
meas tran next_e when v(fb)=$level rise=1 td=$&fall_e
let fb_cycles_switch = (next_e - rise_e) * 8e9
let fb_duty_switch_pct = 100 * (fall_e - rise_e) / (next_e - rise_e)
echo "fb_cycles_switch = $&fb_cycles_switch"
echo "fb_duty_switch_pct = $&fb_duty_switch_pct"

* Top frequency, ratio 2, the tap's own duty and edges. The ring's fastest code at
* the fast corner at 125 C runs near 16 to 17 GHz, so 18 GHz leaves a margin.
alterparam fclk=18e9
alterparam ratio1a=1
alterparam ratio0a=0
alterparam ratio1b=1
alterparam ratio0b=0
alterparam tswitch=1u
reset
tran 0.5p 6n
rusage time
meas tran rise_f when v(fb)=$level rise=2
meas tran fall_f when v(fb)=$level fall=1 td=$&rise_f
meas tran next_f when v(fb)=$level rise=1 td=$&fall_f
meas tran clk_rise_f when v(clk)=$level rise=40
meas tran clk_fall_f when v(clk)=$level fall=1 td=$&clk_rise_f
meas tran clk_next_f when v(clk)=$level rise=1 td=$&clk_fall_f
meas tran clk_20_f when v(clk)=$low rise=1 td=$&clk_fall_f
meas tran clk_80_f when v(clk)=$high rise=1 td=$&clk_20_f
meas tran clk_80b_f when v(clk)=$high fall=1 td=$&clk_80_f
meas tran clk_20b_f when v(clk)=$low fall=1 td=$&clk_80b_f
let fb_cycles_top = (next_f - rise_f) * 18e9
let fb_duty_top_pct = 100 * (fall_f - rise_f) / (next_f - rise_f)
let clk_duty_top_pct = 100 * (clk_fall_f - clk_rise_f) / (clk_next_f - clk_rise_f)
let clk_rise_top_ps = 1e12 * (clk_80_f - clk_20_f)
let clk_fall_top_ps = 1e12 * (clk_20b_f - clk_80b_f)
echo "fb_cycles_top = $&fb_cycles_top"
echo "fb_duty_top_pct = $&fb_duty_top_pct"
echo "clk_duty_top_pct = $&clk_duty_top_pct"
echo "clk_rise_top_ps = $&clk_rise_top_ps"
echo "clk_fall_top_ps = $&clk_fall_top_ps"

* 18 GHz, ratio 1 switched to ratio 0 at 2 ns
alterparam ratio1a=0
alterparam ratio0a=1
alterparam ratio1b=0
alterparam ratio0b=0
alterparam tswitch=2n
reset
tran 0.5p 6n
rusage time
meas tran rise_g when v(fb)=$level rise=1 td=3.2n
meas tran fall_g when v(fb)=$level fall=1 td=$&rise_g
meas tran next_g when v(fb)=$level rise=1 td=$&fall_g
let fb_cycles_top_switch = (next_g - rise_g) * 18e9
let fb_duty_top_switch_pct = 100 * (fall_g - rise_g) / (next_g - rise_g)
echo "fb_cycles_top_switch = $&fb_cycles_top_switch"
echo "fb_duty_top_switch_pct = $&fb_duty_top_switch_pct"
.endc

.end
