# Offset trim found with the port held at 50 % overcorrected

The first trim procedure held the port at 50 % duty, found the trim code at which duty_hi flips in each chop phase and set the mean of the two. In the bench `dutydet` run by hand on the trimmed variant (tt_0p70v_25c and ss_0p665v_125c, schematic), the trimmed offsets were still up to 1.66 mV (tt) and 1.62 mV (ss), several times the 0.2 mV step of the trim, and often of the opposite sign to the untrimmed offset.

Cause: at 50 % port duty the averages differ by the edge-shape term (about 3 mV at tt and 5 mV at ss, see "The RC average reads the port clock low"), so the two phases flip at codes far apart. The varactor trim is compressive (63 codes give 9.6 mV at tt, one code 0.23 mV), so the mean of two distant codes is not the code that cancels the offset.

Fix: the trim is found with the port held at the duty loop's untrimmed midpoint, where the averages are equal and both phases flip at nearly the same code. That procedure has since been replaced by a trim found in zero mode, with both comparator inputs on the half-supply average, and a complementary trim that keeps the step even (see "Comparator offset trimmed in zero mode").
