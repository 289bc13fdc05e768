# The RC average reads the port clock low

Without mismatch, duty_hi flips at 50.72 % port duty at ss_0p665v_125c in both chop phases (the flip search of bench `dutydet`, schematic, 256-fin design), and the single-section design flipped at 50.53 % at tt_0p70v_25c. Over the 12 seeds the midpoints of the two phases lie at 50.38 to 50.47 % (tt) and 50.63 to 50.74 % (ss). That leaves 0.3 % at ss for the comparator offset within the ±1 % that a live flip may use, so flip_error_max_pct was 1.31 % at ss with a worst offset of 4.2 mV.

Cause: the average is the port clock's mean voltage, and the port clock is not a symmetric full-swing square wave. Its mean sits below the supply times its half-supply duty by 0.24 % (ff, -40 °C) to 0.52 % (tt, 125 °C) in short driver runs into 150 fF. At ss_0p665v_125c the driver's 10 to 90 % edges take 50 to 55 ps, so the clock swings only from 40 to 614 mV and its mean reads 0.7 % low near 50 % duty. The first design's single 50k, 300 fF section also left 1.5 mV of 8 GHz ripple, up to 0.1 % of duty depending on where ref samples it. Both terms are on the signal, so chopping keeps them, and the duty loop's midpoint carries them too.

Fix: the ripple is gone with two sections of 25k and 150 fF on each side (under 0.05 mV). The edge-shape term is not fixed in the detector. With the comparator offset trimmed in zero mode, the worst live flip at ss_0p665v_125c is 0.83 %, which is 0.72 % of edge shape and the trim's residual (see "Comparator offset trimmed in zero mode"). Removing the edge-shape term needs a port clock that reaches both rails at ss, or a reference that carries the same shape.
