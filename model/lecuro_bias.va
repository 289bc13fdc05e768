// Lecuro bias model: share of the settled mirror current, one pole with and one without bias_fast
`include "disciplines.vams"

module lecuro_bias(en, fast, level, vss);
  input en, fast;
  output level;
  inout vss;
  electrical en, fast, level, vss, state;

  parameter real vdd = 0.7;
  parameter real tau_fast = 50e-9;
  parameter real tau_slow = 1.6e-6;

  real target, rate;

  // Both switches are smooth over about a tenth of vdd: a hard threshold on a moving input
  // made the step control halve the step without end at the crossing
  analog begin
    target = 0.5 * (1 + tanh((V(en, vss) - vdd / 2) / (0.05 * vdd)));
    rate = 1 / tau_slow + (1 / tau_fast - 1 / tau_slow) * 0.5 * (1 + tanh((V(fast, vss) - vdd / 2) / (0.05 * vdd)));
    I(state, vss) <+ ddt(V(state, vss)) / rate + V(state, vss) - target;
    V(level, vss) <+ V(state, vss);
  end
endmodule
