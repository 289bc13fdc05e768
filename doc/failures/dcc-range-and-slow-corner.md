# Duty-cycle corrector range falls short and collapses at the slow corner

The dcc moves the duty of the ring tap through one binary bank of pull-up and pull-down legs on a node with 80 fF. At typical its range at 8 GHz is about 21 % (33.7 to 55.1 %), not the planned 30 %, and at ss_0p665v_125c the step grows to about 1 % a code and code 0 stops the output altogether.

Cause: the range is an absolute delay on one node, so it scales with device speed and capacitor spread rather than with the period. With one bank, a wide range and steps below 0.5 % can't both be had, because the curve of delay against leg strength bends at the ends. A second bank in series gave 32 % but 0.7 % steps and was not monotonic at code 31 to 32.

Fix: not done yet. The planned fix sets the range as a share of the period, with legs biased from a current that tracks the ring.
