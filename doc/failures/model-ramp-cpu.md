# Model: the heating ramp stalled

The ramp deck of the model bench (controller through d_cosim, 209 us at ratio 32) never finished. It was first taken for a cost that grows with the run, but the run at typical (fits of run h10_model_tt_0p70v_25c, scratch copies of its ramp deck) showed a stall: from 50.3938 us on, ngspice took steps of about 1.2e-16 s, 114,000 of them in 4.5 ps, with no node of the model moving. The stall came just after a falling edge of ref, and a shorter run to 50 us took 60 s. With the reference as a smooth source the same deck ran past that point, and with a 100 ps maximum step it stalled again at 86.9 us and crept on from there.

Cause: d_cosim. Icarus reports a new output at its own whole-picosecond time, which can lie behind the time ngspice has already reached. When that gap exceeds the output delay of the d_cosim model (1 ps), d_cosim cuts the step back, and when the breakpoint lands in the past it retries with a thousandth of the gap as the step, over and over.

Fix: the controller's outputs follow their clock by 200 ps (model/controller.sp), longer than the largest step of the model benches (100 ps), so an output always leaves with a positive delay. The model bench also drives ref with tanh edges like the model's fb, because the first stall came at an edge of the pulse source. The whole ramp then ran in 281 CPU s (203 s user, 78 s system) at typical with no stall.

## The fast corner

At ff the ramp still looked stalled (make model at commit a0698fe: no controller event after about 141 us for some 20 minutes). Scratch copies of that ramp deck, with its fits and a controller image that logs a line every 250 reference cycles, showed slow progress rather than a stall: the whole 209 us took about 21 minutes, and from about 45 us on some cycles took 10,000 to 40,000 steps instead of about 60. In those cycles the step ran 12.5, 25, 50 fs and back to 12.5 fs for a nanosecond at a time, between two edges of ref and fb, with every node of the model moving smoothly and no digital node changing. A step cut to an eighth and then doubled is what ngspice does after a Newton iteration that does not converge.

The same deck with the codes held by sources and the controller's outputs left open ran at a steady 59 steps a cycle, so the slow cycles need the controller driving the model. These did not help: Icarus at a 1 fs time unit, a 1 ns d_cosim delay, the controller blind to fb, the filter model without its clamp on the mixer share, and abstol at 1e-9. Gear integration did: the same deck reached 64 us in 52 CPU s with no slow cycle.

Fix: the model bench integrates with gear. The model's states are first-order poles and an integrated phase with nothing that rings, so gear's damping costs no accuracy there. With the fits of make model at commit a0698fe, the cold starts and the ramp then took 297, 298 and 306 CPU s at tt, ss and ff, and the ff ramp finished with no slip and one code step (31 to 30). The logic bench still integrates with trap.
