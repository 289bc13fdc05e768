# Lecuro controller

The controller is synthesisable SystemVerilog clocked by ref. The top module is `lecuro_ctrl`, and every other module sits in its own file.

| Module | Function |
|---|---|
| lecuro_ctrl | Top level: registers, synchronisers, fb edge counter, band controller and duty loop |
| lecuro_regs | Register block on the synchronous host port |
| lecuro_reset_sync | Reset into the ref domain, asserted at once and released on the second ref edge |
| lecuro_sync | Two-flop synchroniser into the ref domain |
| lecuro_edge_count | Gray counters of both fb edges in the fb domain, synchronised and summed in the ref domain |
| lecuro_band | Start-up sequencer, band search, tracking, lock, loss of lock and cal_fail |
| lecuro_duty | Duty loop that trims the detector's comparator, finds the duty_hi flip code in each chop phase and settles on their midpoint |

## Start-up and band control

Writing en starts the bias with bias_fast set and the ring at CODE_SET, with search set so that the fine amplifier sits at the replica level. After 80 cycles bias_fast is released and a binary search sets one code bit per step, from bit 5 down. Each step waits 16 cycles and then counts both edges of fb over 32 cycles (bits 5 to 3) or 64 cycles (bits 2 to 0). The exact count is two edges a reference cycle, because fb runs at the reference rate in lock. A count above the exact one clears the trial bit, so the search ends at the highest code that does not run fast. A seventh count of 64 cycles then checks that code, and a count two or more edges short (the code sits 1.6 % or more below the target) moves it up by one. The whole search takes 464 cycles, and lock follows 128 cycles later if the band is right.

Tracking starts with search clear and a hold-off of 64 cycles. The code steps up when fine_hi holds for 8 cycles and down when fine_lo does. fine_hi means that the fine current is above its window (x above 0.63 in wincmp), so the ring needs more coarse current. Every 64 cycles the fb count is checked too. A short count steps the code up and a long one steps it down, and each step is followed by another hold-off of 64 cycles. Lock is declared at the end of a 64-cycle window with an exact count and no window flag held for 8 cycles, and it is dropped by a wrong count. A flag that drops sooner is ripple sampled by wincmp, which neither steps the code nor holds off lock. A step on a window flag keeps lock, because the loop stays locked through it.

Loss of lock (lol) is raised and the search restarts when four counts in a row are wrong, when a wrong count asks for a step past code 0 or 63, or when a window flag asks for one for 64 cycles after lock had been declared. The same flag held for 64 cycles at code 0 or 63 before any lock since the search raises cal_fail instead, and the controller holds the code with the loop closed. An exact count is not enough to call a miss, because the search runs with the loop open and can't tell a code near its band edge from one beyond it. lol and cal_fail stay set until a restart, a new ratio or en cleared.

## Duty loop

The duty loop runs in passes while the band control is tracking, and the dcc code holds where the last pass left it. A pass starts by trimming the detector's comparator with det_zero high. Both comparator inputs then see the half-supply average, so duty_hi shows the comparator's own offset, and the dcc code does not move. det_trim is found by successive approximation from bit 5 down to bit 0. Each trial bit is set, and 32 cycles later it is kept if duty_hi still reads 1 and cleared otherwise. A higher trim code lowers the reading in chop phase 0 and raises it in phase 1, so the search ends at the highest code that still reads high, which leaves less than one trim step of offset. det_zero then falls and the trim holds for the rest of the pass.

For each chop phase, phase 0 first, the loop reads duty_hi after 32 settling cycles and then moves the dcc code one step at a time, 32 cycles apart, in the direction that brings duty_hi back (a higher code gives a longer high time at the port). The flip position is the sum of the two codes either side of the flip, and phase 1 starts where phase 0 ended. After both phases the code walks one step at a time to the rounded midpoint, (sum0 + sum1 + 2) >> 2, which cancels what the trim left, and the loop waits 4096 cycles before the next pass.

The detector averages the port through two RC sections of 25 kΩ and 150 fF. Their slower time constant is 9.8 ns, so after the 32 settling cycles (128 ns) the previous code's share of the average is below 1e-5. Each visited code is live on the port. The first pass starts from DCC_SET and acquires the code. From then on every flip lies within the offset the trim leaves, less than one trim step, of 50 %, so the port stays within one dcc step and one trim step of 50 % (about 0.4 % with the 0.33 % step and the 0.056 % trim step of the typical corner) for any comparator offset inside the trim's range (-12.3 to +12.2 mV from code 32 at the typical corner, about ±1.8 % of port duty). The trim's step and range are from the schematic, the step from bench dutydet at tt_0p70v_25c and the range from its DC reading without mismatch, both in the failure note "Comparator offset trimmed in zero mode".

While the loop is held (manual_dcc set or en low) the dcc code follows DCC_SET, det_zero is low and det_trim keeps the result of the last complete trim, 32 after reset. A trim cut short by a new search also returns det_trim to that result.

## Registers

| Address | Register | Bits |
|---|---|---|
| 0x0 | CTRL | 0 en, 2:1 ratio (0 = 24, 1 = 28, 2 = 32), 3 manual_code, 4 manual_dcc, 5 restart (reads 0) |
| 0x1 | CODE_SET | 5:0 start code during the bias phase, or the code in manual band mode (reset 32) |
| 0x2 | DCC_SET | 5:0 start duty code, or the duty code in manual duty mode (reset 32) |
| 0x3 | STATUS | 0 lock, 1 lol, 2 cal_fail, 3 searching (read only) |
| 0x4 | CODE | 5:0 present code (read only) |
| 0x5 | DCC | 5:0 present duty code (read only) |
| 0x6 | TRIM | 5:0 present detector trim code (read only, reset 32) |

Writes take effect on the rising edge of ref with we high. rdata is registered and shows the register at addr one cycle later. A write to CTRL with restart set, with a new ratio or with a new manual_code starts a new search (or, with manual_code set, goes straight to tracking at CODE_SET with no steps). Clearing en turns everything off and clears the status.

## Co-simulation

`cosim/lecuro_cosim.sv` is the top for ngspice's d_cosim with Icarus. It holds the controller and a host that drives rst_n low for the first four ref cycles and replays register writes from `writes.txt` in the simulator's working folder, none of them before cycle 8. Each line of that file is `cycle address data`, with the ref cycle in decimal and address and data in hex, and `#` starts a comment. The host writes every change of the status pins, code, dcc code, det_zero (as zero) and det_trim (as trim) to `events.txt` as `cycle name value`. The ports are in the order of the subcircuit `lecuro_ctrl_xspice` in `model/controller.sp`.

## Tests

`tb/lecuro_ctrl_tb.sv` is a self-checking Icarus testbench against a behavioural loop (geometric band centres, a fine range of 12.6 % with its window at x = 0.37 to 0.63, and a chopped duty detector with an RC average, a comparator offset and its trim). `tb/lecuro_reset_tb.sv` starts every flop unknown, pulses reset and counts the output bits left unknown. Both run inside the logic bench, which also synthesises the RTL with Yosys and fails on any latch.

```
iverilog -g2012 -o build/ctrl_tb.vvp rtl/*.sv rtl/tb/lecuro_ctrl_tb.sv && vvp -n build/ctrl_tb.vvp
yosys -p "read_slang rtl/*.sv; synth -top lecuro_ctrl"
```
