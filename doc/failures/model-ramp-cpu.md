# Model: the heating ramp stalled

The ramp deck of the model bench (controller through d_cosim, 209 us at ratio 32) never finished. It was first taken for a cost that grows with the run, but the run at typical (fits of run h10_model_tt_0p70v_25c, scratch copies of its ramp deck) showed a stall: from 50.3938 us on, ngspice took steps of about 1.2e-16 s, 114,000 of them in 4.5 ps, with no node of the model moving. The stall came just after a falling edge of ref, and a shorter run to 50 us took 60 s. With the reference as a smooth source the same deck ran past that point, and with a 100 ps maximum step it stalled again at 86.9 us and crept on from there.

Cause: d_cosim. Icarus reports a new output at its own whole-picosecond time, which can lie behind the time ngspice has already reached. When that gap exceeds the output delay of the d_cosim model (1 ps), d_cosim cuts the step back, and when the breakpoint lands in the past it retries with a thousandth of the gap as the step, over and over.

Fix: the controller's outputs follow their clock by 200 ps (model/controller.sp), longer than the largest step of the model benches (100 ps), so an output always leaves with a positive delay. The model bench also drives ref with tanh edges like the model's fb, because the first stall came at an edge of the pulse source. The whole ramp then ran in 281 CPU s (203 s user, 78 s system) at typical with no stall.

At ff the ramp stalled again with both fixes in (make model: the controller logged no event after about 141 us, and the run was stopped after some 20 minutes, against about 5 at tt and ss), so the cause is not fully found. The fast corner has no ramp figure yet.
