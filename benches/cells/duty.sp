Lecuro duty cells: dcc, driver and dutydet on an 8 GHz tap stand-in
.param code=32 chop=0
.csparam vhalf={vdd/2}

* one supply per cell for its current
vdcc vdd_dcc 0 {vdd}
vdrv vdd_drv 0 {vdd}
vdet vdd_det 0 {vdd}
vss vss 0 0

* ring tap stand-in (58 % at the half-supply crossings, as the ring's taps)
vtap tap_src vss pulse(0 {vdd} 20p 25p 10p 55p 125p)
rtap tap_src tap 200

* static code bits and chop
vb5 dcc5 vss {vdd*(floor(code/32)-2*floor(code/64))}
vb4 dcc4 vss {vdd*(floor(code/16)-2*floor(code/32))}
vb3 dcc3 vss {vdd*(floor(code/8)-2*floor(code/16))}
vb2 dcc2 vss {vdd*(floor(code/4)-2*floor(code/8))}
vb1 dcc1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vb0 dcc0 vss {vdd*(code-2*floor(code/2))}
vchop chop vss {vdd*chop}

* reference, 45 % duty
vref ref_src vss pulse(0 {vdd} 80p 40p 40p 1.76n 4n)
rref ref_src ref 200

x1 tap dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 dcc_out vdd_dcc vss dcc
x2 dcc_out clk_out vdd_drv vss driver
cport clk_out vss 150f
x3 clk_out ref chop duty_hi vdd_det vss dutydet

* Both averaging nodes start at half supply, so the start favours neither decision.
.ic v(x3.va)={vdd/2} v(x3.vm)={vdd/2}
.options method=trap

.control
let duty = vector(64)
let done = vector(64) * 0
let want = vector(64) * 0
let tap_duty = 0
let i_dcc = 0
let i_driver = 0
let i_dutydet = 0
let runs = 0
let best = 0
let code_low = 0
let code_high = 0
let dlow = 0
let dhigh = 0

* coarse grid, then every code from 28 to 36
let k = 0
while k < 64
  let want[k] = 1
  let k = k + 4
end
let want[63] = 1
let k = 28
while k < 37
  let want[k] = 1
  let k = k + 1
end

let pass = 0
while pass < 2
  let k = 0
  while k < 64
    if want[k] > 0
      if done[k] = 0
        alterparam code=$&k
        reset
        tran 0.5p 1.0n
        meas tran r1 when v(clk_out)=$&vhalf rise=3
        meas tran r4 when v(clk_out)=$&vhalf rise=6
        let t0 = r1
        meas tran f1 when v(clk_out)=$&vhalf fall=1 td=$&t0
        meas tran f2 when v(clk_out)=$&vhalf fall=2 td=$&t0
        meas tran f3 when v(clk_out)=$&vhalf fall=3 td=$&t0
        let period = (r4 - r1) / 3
        let duty[k] = 100 * (f1 + f2 + f3 - 3 * r1 - 3 * period) / (3 * period)
        let done[k] = 1
        let runs = runs + 1
        if k = 32
          meas tran idcc avg i(vdcc) from=$&r1 to=$&r4
          meas tran idrv avg i(vdrv) from=$&r1 to=$&r4
          meas tran tr1 when v(tap)=$&vhalf rise=3
          let t1 = tr1
          meas tran tf1 when v(tap)=$&vhalf fall=1 td=$&t1
          let tap_duty = 100 * (tf1 - tr1) / period
          let i_dcc = -1e6 * idcc
          let i_driver = -1e6 * idrv
        end
      end
    end
    let k = k + 1
  end

* second pass adds every code within 4 of the coarse 50 % crossing
  let best = 0
  let k = 0
  while k < 64
    if done[k] > 0
      if abs(duty[k] - 50) < abs(duty[best] - 50)
        let best = k
      end
    end
    let k = k + 1
  end
  let k = best - 4
  while k < best + 5
    if k > -1
      if k < 64
        let want[k] = 1
      end
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* nearest codes to 49, 50 and 51 %
let best = 0
let code_low = 0
let code_high = 0
let k = 0
while k < 64
  if done[k] > 0
    if abs(duty[k] - 50) < abs(duty[best] - 50)
      let best = k
    end
    if abs(duty[k] - 49) < abs(duty[code_low] - 49)
      let code_low = k
    end
    if abs(duty[k] - 51) < abs(duty[code_high] - 51)
      let code_high = k
    end
  end
  let k = k + 1
end

* largest and smallest step where neighbours were both run
let step_max = 0
let step_min = 100
let k = 1
while k < 64
  if done[k] > 0
    if done[k - 1] > 0
      let step = duty[k] - duty[k - 1]
      if step > step_max
        let step_max = step
      end
      if step < step_min
        let step_min = step
      end
    end
  end
  let k = k + 1
end
let step_mid = (duty[36] - duty[28]) / 8

let d0 = duty[0]
let d16 = duty[16]
let d32 = duty[32]
let d48 = duty[48]
let d63 = duty[63]
let d50 = duty[best]
echo "duty_code0 = $&d0"
echo "duty_code16 = $&d16"
echo "duty_code32 = $&d32"
echo "duty_code48 = $&d48"
echo "duty_code63 = $&d63"
echo "duty_tap = $&tap_duty"
echo "code_50 = $&best"
echo "duty_at_code_50 = $&d50"
echo "step_mid_pct = $&step_mid"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "i_dcc_ua = $&i_dcc"
echo "i_driver_ua = $&i_driver"

* detector decisions near 49 and 51 % in both chop phases, five reference cycles each
let dlow = duty[code_low]
let dhigh = duty[code_high]
echo "duty_low = $&dlow"
echo "duty_high = $&dhigh"
alterparam code=$&code_low
alterparam chop=0
reset
tran 1p 24.5n
meas tran dec_a find v(duty_hi) at=20.0n
meas tran dec_b find v(duty_hi) at=24.0n
meas tran idet avg i(vdet) from=4.08n to=24.08n
meas tran va find v(x3.va) at=24.0n
meas tran vm find v(x3.vm) at=24.0n
let dec = dec_b gt vhalf
let held = dec_a gt vhalf
let diff_mv = 1000 * (va - vm)
let i_dutydet = -1e6 * idet
echo "decision_low_chop0 = $&dec"
echo "decision_low_chop0_previous = $&held"
echo "average_offset_mv_low_chop0 = $&diff_mv"

alterparam code=$&code_low
alterparam chop=1
reset
tran 1p 24.5n
meas tran dec_a find v(duty_hi) at=20.0n
meas tran dec_b find v(duty_hi) at=24.0n
meas tran idet avg i(vdet) from=4.08n to=24.08n
meas tran va find v(x3.va) at=24.0n
meas tran vm find v(x3.vm) at=24.0n
let dec = dec_b gt vhalf
let held = dec_a gt vhalf
let diff_mv = 1000 * (va - vm)
let i_dutydet = -1e6 * idet
echo "decision_low_chop1 = $&dec"
echo "decision_low_chop1_previous = $&held"
echo "average_offset_mv_low_chop1 = $&diff_mv"

alterparam code=$&code_high
alterparam chop=0
reset
tran 1p 24.5n
meas tran dec_a find v(duty_hi) at=20.0n
meas tran dec_b find v(duty_hi) at=24.0n
meas tran idet avg i(vdet) from=4.08n to=24.08n
meas tran va find v(x3.va) at=24.0n
meas tran vm find v(x3.vm) at=24.0n
let dec = dec_b gt vhalf
let held = dec_a gt vhalf
let diff_mv = 1000 * (va - vm)
let i_dutydet = -1e6 * idet
echo "decision_high_chop0 = $&dec"
echo "decision_high_chop0_previous = $&held"
echo "average_offset_mv_high_chop0 = $&diff_mv"

alterparam code=$&code_high
alterparam chop=1
reset
tran 1p 24.5n
meas tran dec_a find v(duty_hi) at=20.0n
meas tran dec_b find v(duty_hi) at=24.0n
meas tran idet avg i(vdet) from=4.08n to=24.08n
meas tran va find v(x3.va) at=24.0n
meas tran vm find v(x3.vm) at=24.0n
let dec = dec_b gt vhalf
let held = dec_a gt vhalf
let diff_mv = 1000 * (va - vm)
let i_dutydet = -1e6 * idet
echo "decision_high_chop1 = $&dec"
echo "decision_high_chop1_previous = $&held"
echo "average_offset_mv_high_chop1 = $&diff_mv"
echo "i_dutydet_ua = $&i_dutydet"
let sim_ns = runs + 4 * 24.5
echo "simulated_ns = $&sim_ns"
.endc
.end
