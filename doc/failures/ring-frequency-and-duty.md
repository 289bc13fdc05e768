# Ring ran far too fast, then with a lopsided duty

The first ring ran at 30 to 45 GHz, because its stage current was far too large for its node capacitance. With 96-fin drivers and a stage current of 0.34 of ictl (about 10 uA per fF) it came down to 4.0 to 11.3 GHz over the codes at typical (ring bench, schematic). Its taps then ran at 67 to 72 % duty, because the slow-rising node crossed the buffer's threshold late. rvt drivers (a wider swing) and low-threshold slvt buffers brought the taps to 57 to 62 %.

At high ictl the frequency also flattened, because the NMOS mirror left saturation when the PMOS diode node fell. A 16-fin enable switch and 24-fin load and diode stacks fixed that.
