# Weak-inversion pair gain swings with temperature

With its drains on low diodes the plain PMOS pair has all the headroom it needs, but its gain is then set by 1/(4nU_T) and by the mixer level. A pair alone with both drains held at 0.12 V (60 rvt fins a side, schematic, `signoff sim` of a trial deck at every corner and at -40 and 125 °C) gave dx/dvdiff of 11.5 /V at ff_0p735v_m40c and 6.6 /V at ss_0p665v_125c with a 5 µA tail, and less at 40 µA. Times the filter slope from the detector bench (191 mV and 150 mV per unit d) that is g = 2.2 and 1.0, against the 0.8 to 1.3 that the loop budget allows. Fewer fins move the pair into moderate inversion, which trades the temperature swing for a swing with the tail current (a factor of 2 from 5 to 40 µA).

Cause: the thermal voltage sets the gain of any pair in weak inversion, and the mixer's high level adds its own spread (145 to 194 mV over the corners).

Fix: the gain is referred to vrep instead. A reference current vrep/R and a linear transconductor 1/R make x - 0.5 proportional to (vrep - vfilt)/vrep, and the filter slope is itself close to 2·vrep, so g depends on resistor ratios (failure note "Fine amplifier pair ran out of headroom").
