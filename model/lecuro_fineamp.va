// Lecuro fine amplifier model: share x of the tail steered into the ring, with one pole
`include "constants.vams"
`include "disciplines.vams"

module lecuro_fineamp(vfilt, vrep, search, x, tdie, vss);
  input vfilt, vrep, search, tdie;
  output x;
  inout vss;
  electrical vfilt, vrep, search, x, tdie, vss, state;

  parameter real vdd = 0.7;
  parameter real pole = 150e6;

  // x = low + (high - low) (0.5 + 0.5 tanh((vrep - vfilt - centre) / width)), at -40, 25 and 125 C
  parameter real centre_m40 = 0, width_m40 = 0.02, low_m40 = 0, high_m40 = 1;
  parameter real centre_25 = 0, width_25 = 0.02, low_25 = 0, high_25 = 1;
  parameter real centre_125 = 0, width_125 = 0.02, low_125 = 0, high_125 = 1;

  real t, l1, l2, l3, centre, width, low, high, difference, target;

  analog begin
    t = V(tdie, vss);
    l1 = (t - 25) * (t - 125) / ((-40 - 25) * (-40 - 125));
    l2 = (t + 40) * (t - 125) / ((25 + 40) * (25 - 125));
    l3 = (t + 40) * (t - 25) / ((125 + 40) * (125 - 25));
    centre = l1 * centre_m40 + l2 * centre_25 + l3 * centre_125;
    width = l1 * width_m40 + l2 * width_25 + l3 * width_125;
    low = l1 * low_m40 + l2 * low_25 + l3 * low_125;
    high = l1 * high_m40 + l2 * high_25 + l3 * high_125;

    // search switches the input to the replica level
    difference = (V(search, vss) > vdd / 2) ? 0.0 : V(vrep, vss) - V(vfilt, vss);
    target = low + (high - low) * (0.5 + 0.5 * tanh((difference - centre) / width));
    I(state, vss) <+ ddt(V(state, vss)) / (`M_TWO_PI * pole) + V(state, vss) - target;
    V(x, vss) <+ V(state, vss);
  end
endmodule
