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

  real target, tau;

  analog begin
    target = (V(en, vss) > vdd / 2) ? 1.0 : 0.0;
    tau = (V(fast, vss) > vdd / 2) ? tau_fast : tau_slow;
    I(state, vss) <+ tau * ddt(V(state, vss)) + V(state, vss) - target;
    V(level, vss) <+ V(state, vss);
  end
endmodule
