# Model: the oscillator's start phase was lost

The loop bench's first settling run at tt (run `loop_tt1`, behavioural ring and dividers, control cells on transistors) started with fb in phase with the reference instead of 20 degrees late of quadrature. The phase that the ring block printed was 0.689 cycles at the operating point, as set, and 0.002 cycles one nanosecond later.

Cause: OpenVAF's `idt(x, ic)` holds `ic` at the operating point only. In the transient the integral restarts from zero, so `phase = idt(f / N - fref, phase0)` dropped its start phase at the first time step. A test module with `idt` and a start level showed the same drop in a filter. The loop model's oscillator (lecuro_vco) used the same line, so every cold start of bench model began at phase zero, whichever of its four start phases the deck asked for.

Fix: the start phase is added outside the integral (`phase0 + idt(f / N - fref, 0)`) in lecuro_vco and in the ring block. A short deck with a fixed input (phase0 = 0.3, 9.996 GHz) now reads 0.3624 cycles after 1 ns, as it should. The model filter's new start level is held by a conductance in the operating point alone, because an `idt` state would lose it the same way.
