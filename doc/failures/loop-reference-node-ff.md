# Loop bench: the reference node stopped the fast corner

The open-loop probes of bench loop at ff stopped with "timestep too small" at node ref: the probe at code 48 at 132 ps into the run (CI run of commit d2cc46d, wincmp with 4-fin precharge on its old clock buffer), and after the clock buffer was enlarged, the probe at code 16 at 214 ps and then again the one at code 48 at 137 ps (scratch runs s12_loop_ff_0p735v_m40c). Neither time is at a reference edge, and ref itself sat flat at vdd. All runs are schematic, at -40 °C, with the 2.4 ps step.

Cause: trapezoidal ringing. A run stopped just before the failure showed the inverter outputs on ref (ref_n in wincmp, refb in dutydet) ringing by 2 to 20 µV about the ground rail from one step to the next, and ngspice named ref, their input, as the node it could not settle. Whether a run survives depends on small changes elsewhere in the core, which is why a change in wincmp moved the failure from one probe to the other. A 20 fF capacitor at ref rescued one probe and not the other.

Tried: trap with xmu = 0.4, a little damping of the trapezoidal rule, and gear. Both carried the failing probe at code 48 to the end at the same CPU time (copy of the deck with the netlists of its own run), but with xmu = 0.4 the whole bench stopped at ff again, at 166 ps into the band run at code 32, at node ref (scratch run s12_loop_ff_0p735v_m40c).

Fix: none yet. The wincmp change that exposed it was taken back, and with wincmp as drawn before it the loop bench at ff runs to the end with plain trap, as in CI. Gear at every corner, with the loop's figures compared against the trap runs, is the next thing to try.

Later: the cause was found in wincmp, not at ref. The flag outputs had almost no capacitance, and the stop came when a set-reset latch flipped on a slow decision (failure note on wincmp's flag outputs, which has the runs and the fix).
