# Duty detector offset with 8-fin inputs

With 8-fin input devices, 4-fin latch devices and 2-fin input switches, the live flip of the duty detector fell between 48.46 and 52.47 % duty over the 12 fixed seeds at tt_0p70v_25c (bench `dutydet`, schematic). The worst seed (seed_02) had an offset of 14.0 mV, and flip_error_max_pct was 2.47 % against the ±1 % that a live flip code may use.

Cause: the input pair alone has a 5 mV sigma of difference at 8 fins, the latch devices reach the input at about 0.35 of their own mismatch, and the 2-fin switches added their own share (see "Input switch mismatch moved the detector's flip").

Fix: 256-fin input devices, 64-fin latch devices and loads, and 16-fin slvt input switches. The same bench then gave a worst offset of 3.2 mV at tt_0p70v_25c and 4.2 mV at ss_0p665v_125c.
