// Lecuro ring and divider model: frequency against the ring's input current, divided clock out
`include "constants.vams"
`include "disciplines.vams"

module lecuro_ring(sense, fbd, phase, fout, vss);
  input sense;
  output fbd, phase, fout;
  inout vss;
  electrical sense, fbd, phase, fout, vss;

  parameter real vdd = 0.7;
  parameter real fref = 250e6;
  parameter real divide = 32;
  parameter real phase0 = 0;
  parameter real sharp = 20;
  // sense carries the input current at this many volts an ampere
  parameter real scale = 1e4;
  // Longest time step where the loop switches (0 leaves the step to the simulator): through the
  // output edges, and through the reference edges and the window comparator's decision after them.
  // The reference rises first at ref_first and stays high for ref_high.
  parameter real edge_step = 0;
  parameter real ref_first = 0, ref_high = 1.8e-9;
  parameter real rise_window = 400e-12, fall_window = 120e-12, lead = 20e-12;

  // ln(f) against u = ln(i / 100 uA), a cubic, and the current range it was fitted over
  parameter real ring_0 = 22.7, ring_1 = 0.7, ring_2 = 0, ring_3 = 0;
  parameter real ring_imin = 20e-6, ring_imax = 400e-6;

  real current, u, fring, offset, since;

  analog begin
    current = V(sense, vss) / scale;
    u = ln(min(max(current, ring_imin), ring_imax) / 100e-6);
    fring = exp(ring_0 + u * (ring_1 + u * (ring_2 + u * ring_3))) * min(max(current, 0) / ring_imin, 1);

    // phase against the nominal reference, as in lecuro_vco
    // OpenVAF's idt holds its initial value at the operating point only and restarts from zero in
    // the transient, so the start phase is added outside it.
    offset = phase0 + idt(fring / divide - fref, 0);
    V(phase, vss) <+ offset;
    V(fbd, vss) <+ vdd / 2 * (1 + tanh(sharp * sin(`M_TWO_PI * (offset + fref * $abstime))));

    // Transistor inverters and latches around this block switch within a few ps, and trapezoidal
    // steps of 10 ps or more across them stopped the run, so the step is held short there alone.
    if (edge_step > 0) begin
      since = $abstime - ref_first;
      since = since - floor(since * fref) / fref;
      if (abs(sin(`M_TWO_PI * (offset + fref * $abstime))) < 0.1 || since < rise_window
          || since > 1 / fref - lead || (since > ref_high - lead && since < ref_high + fall_window))
        $bound_step(edge_step);
    end
    V(fout, vss) <+ fring * 1e-9;
  end
endmodule
