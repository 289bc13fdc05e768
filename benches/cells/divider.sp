* divider: tspc2 into counter, fb into one mixer-input load

.param fclk=8e9 duty=0.5 trise=25p tfall=10p
.param ratio1a=1 ratio0a=0 ratio1b=1 ratio0b=0 tswitch=1u
.param period={1/fclk} width={period*duty-(trise+tfall)/2}

* separate supplies so each cell reads its own current
vtspc vdd_tspc 0 {vdd}
vcount vdd_count 0 {vdd}
vload vdd_load 0 {vdd}

* ring tap stand-in: slow rise, fast fall, 200 ohm
vclk clk_source 0 pulse(0 {vdd} 20p {trise} {tfall} {width} {period})
rclk clk_source clk 200

* ratio pins, switched live at tswitch in the last run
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

* 8 GHz, ratio 2
tran 1p 9.5n
meas tran vdd_level find v(vdd_count) at=1p
let level = vdd_level / 2
set level = "$&level"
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
tran 1p 9.5n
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
tran 1p 9.5n
meas tran rise_c when v(fb)=$level rise=2
meas tran fall_c when v(fb)=$level fall=1 td=$&rise_c
meas tran next_c when v(fb)=$level rise=1 td=$&fall_c
let fb_cycles_r0 = (next_c - rise_c) * 6e9
let fb_duty_r0_pct = 100 * (fall_c - rise_c) / (next_c - rise_c)
echo "fb_cycles_r0 = $&fb_cycles_r0"
echo "fb_duty_r0_pct = $&fb_duty_r0_pct"

* 14 GHz at 40 % duty, ratio 2: the fastest ring tap of the fast corner
alterparam fclk=14e9
alterparam duty=0.4
alterparam ratio1a=1
alterparam ratio1b=1
reset
tran 1p 6n
meas tran rise_d when v(fb)=$level rise=2
meas tran fall_d when v(fb)=$level fall=1 td=$&rise_d
meas tran next_d when v(fb)=$level rise=1 td=$&fall_d
let fb_cycles_14g = (next_d - rise_d) * 14e9
let fb_duty_14g_pct = 100 * (fall_d - rise_d) / (next_d - rise_d)
echo "fb_cycles_14g = $&fb_cycles_14g"
echo "fb_duty_14g_pct = $&fb_duty_14g_pct"

* 8 GHz, ratio 1 switched to ratio 0 at 4 ns
alterparam fclk=8e9
alterparam duty=0.5
alterparam ratio1a=0
alterparam ratio0a=1
alterparam ratio1b=0
alterparam ratio0b=0
alterparam tswitch=4n
reset
tran 1p 14n
meas tran rise_e when v(fb)=$level rise=1 td=8n
meas tran fall_e when v(fb)=$level fall=1 td=$&rise_e
meas tran next_e when v(fb)=$level rise=1 td=$&fall_e
let fb_cycles_switch = (next_e - rise_e) * 8e9
let fb_duty_switch_pct = 100 * (fall_e - rise_e) / (next_e - rise_e)
echo "fb_cycles_switch = $&fb_cycles_switch"
echo "fb_duty_switch_pct = $&fb_duty_switch_pct"
.endc

.end
