`timescale 1ps / 1fs

// Self-checking unit testbench of the controller against a behavioural loop:
// geometric band centres, a fine range of 12.6 % with its window at x = 0.37
// to 0.63, and a duty detector with an RC average and a chopped, trimmed offset.
module lecuro_ctrl_tb;

  localparam real REF_PERIOD = 4000.0;
  localparam real ALPHA = 0.126;
  localparam real CODE0_GHZ = 3.7;
  localparam real CODE_RATIO = 1.0191;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic fb = 1'b0;
  logic fine_hi, fine_lo;
  logic duty_hi = 1'b0;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic we = 1'b0;
  logic [7:0] rdata;
  logic en, bias_fast, search, chop, det_zero, lock, lol, cal_fail, searching;
  logic [1:0] ratio;
  logic [5:0] code, dcc_code, det_trim;

  lecuro_ctrl dut (
      .\ref     (ref_clk),
      .rst_n    (rst_n),
      .fb       (fb),
      .fine_hi  (fine_hi),
      .fine_lo  (fine_lo),
      .duty_hi  (duty_hi),
      .addr     (addr),
      .wdata    (wdata),
      .we       (we),
      .rdata    (rdata),
      .en       (en),
      .bias_fast(bias_fast),
      .search   (search),
      .ratio    (ratio),
      .code     (code),
      .dcc_code (dcc_code),
      .chop     (chop),
      .det_zero (det_zero),
      .det_trim (det_trim),
      .lock     (lock),
      .lol      (lol),
      .cal_fail (cal_fail),
      .searching(searching)
  );

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // behavioural loop
  real band_scale = 1.0;  // drift of every band centre
  real centre_ghz, target_ghz, x_need, fb_ghz;
  bit  flags_dead = 0;
  bit  plant_locked;
  int  divide;

  assign divide = ratio == 2'd0 ? 24 : ratio == 2'd1 ? 28 : 32;
  assign centre_ghz = band_scale * CODE0_GHZ * (CODE_RATIO ** code);
  assign target_ghz = 0.25 * divide;
  assign x_need = 0.5 + (target_ghz / centre_ghz - 1.0) / ALPHA;
  assign plant_locked = en && !search && x_need >= 0.0 && x_need <= 1.0;
  assign fb_ghz = search ? centre_ghz / divide
                : x_need > 1.0 ? centre_ghz * (1.0 + ALPHA / 2) / divide
                : centre_ghz * (1.0 - ALPHA / 2) / divide;
  // Chatter stands for sampled ripple: fine_hi for one cycle in four near the window edge.
  bit flag_chatter = 0;
  int chatter_phase = 0;
  always @(posedge ref_clk) chatter_phase <= (chatter_phase + 1) % 4;
  assign fine_hi = en && !search && !flags_dead && (x_need > 0.63 || (flag_chatter && chatter_phase == 0));
  assign fine_lo = en && !search && !flags_dead && x_need < 0.37;

  // Locked, fb sits 1 ns behind ref (quadrature). Otherwise it runs free.
  initial begin
    forever begin
      if (plant_locked) begin
        @(posedge ref_clk);
        #1000 fb = 1'b1;
        @(negedge ref_clk);
        #1000 fb = 1'b0;
      end else if (en !== 1'b1 || !(fb_ghz > 0.01)) begin
        fb = 1'b0;
        @(posedge ref_clk);
      end else begin
        #(500.0 / fb_ghz) fb = ~fb;
      end
    end
  end

  // port duty and detector
  // The comparator's offset and trim are in % of duty. A higher trim code lowers
  // the reading in chop phase 0 and raises it in phase 1, and zero mode reads
  // the offset and trim alone.
  real duty_at_32 = 48.7;
  real duty_per_code = 0.33;
  real trim_step = 0.07;
  real detector_offset = 0.8;
  real port_duty, comparator_error, duty_average = 50.0;
  real worst_live_duty;
  bit  watch_duty = 0;
  int  dcc_jumps = 0;
  int  zero_cycles = 0;
  int  zero_moves = 0;
  logic [5:0] last_dcc;

  assign port_duty = duty_at_32 + duty_per_code * (real'(dcc_code) - 32.0);
  assign comparator_error = detector_offset - trim_step * (real'(det_trim) - 32.0);

  always @(posedge ref_clk) begin
    duty_average <= duty_average + (port_duty - duty_average) * (1.0 - $exp(-4.0 / 15.0));
    duty_hi <= (det_zero ? 0.0 : duty_average - 50.0) + (chop ? -comparator_error : comparator_error) > 0.0;
    last_dcc <= dcc_code;
    if (watch_duty && det_zero) begin
      zero_cycles++;
      if (dcc_code != last_dcc) zero_moves++;
    end
    if (watch_duty && dcc_code != last_dcc) begin
      if (dcc_code != last_dcc + 6'd1 && dcc_code != last_dcc - 6'd1) dcc_jumps++;
      if ((port_duty - 50.0 > worst_live_duty) || (50.0 - port_duty > worst_live_duty))
        worst_live_duty = port_duty > 50.0 ? port_duty - 50.0 : 50.0 - port_duty;
    end
  end

  function automatic bit trimmed();
    return comparator_error <= trim_step && comparator_error >= -trim_step;
  endfunction

  // checking
  int failures = 0;
  int case_failures;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("  FAIL %s (t = %0.1f ns)", what, $realtime / 1000.0);
    end
  endtask

  task automatic begin_case(input string name);
    case_failures = 0;
    $display("case %s", name);
  endtask

  task automatic end_case(input string name);
    $display("case %s: %s", name, case_failures == 0 ? "pass" : "fail");
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic write_reg(input logic [2:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] where, output logic [7:0] value);
    @(negedge ref_clk);
    addr = where;
    @(negedge ref_clk);
    value = rdata;
  endtask

  function automatic logic [7:0] ctrl_word(input bit enable, input logic [1:0] divide_select,
                                           input bit manual_code, input bit manual_dcc,
                                           input bit restart);
    return {2'b00, restart, manual_dcc, manual_code, divide_select, enable};
  endfunction

  // waits up to limit cycles for a condition, returns the cycles taken or -1
  task automatic wait_lock(input int limit, output int taken);
    taken = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge ref_clk);
      if (lock) begin
        taken = i + 1;
        break;
      end
    end
  endtask

  function automatic int best_code(input int divide_by, input real scale);
    real error, best_error;
    best_code  = 0;
    best_error = 1e9;
    for (int c = 0; c < 64; c++) begin
      error = $ln(0.25 * divide_by / (scale * CODE0_GHZ * (CODE_RATIO ** c)));
      if (error < 0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best_code  = c;
      end
    end
  endfunction

  function automatic bit in_window();
    return x_need >= 0.37 && x_need <= 0.63;
  endfunction

  logic [7:0] value;
  int taken, start_cycle, bias_cycles, search_cycles, code_before;
  int seen_search, seen_lol;
  time t_start;

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // registers and reset values
    begin_case("registers");
    #1000 rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
    check(en == 0 && bias_fast == 0 && search == 0 && lock == 0 && lol == 0 && cal_fail == 0,
          "outputs idle after reset");
    read_reg(3'h1, value);
    check(value == 8'd32, "CODE_SET resets to 32");
    read_reg(3'h2, value);
    check(value == 8'd32, "DCC_SET resets to 32");
    read_reg(3'h6, value);
    check(value == 8'd32 && det_trim == 6'd32 && !det_zero, "TRIM resets to 32 with zero low");
    write_reg(3'h1, 8'd45);
    write_reg(3'h2, 8'd27);
    read_reg(3'h1, value);
    check(value == 8'd45, "CODE_SET reads back");
    read_reg(3'h2, value);
    check(value == 8'd27, "DCC_SET reads back");
    write_reg(3'h0, ctrl_word(0, 2'd2, 1, 1, 1));
    read_reg(3'h0, value);
    check(value == 8'b0001_1100, "CTRL reads back without restart");
    write_reg(3'h3, 8'hff);
    read_reg(3'h3, value);
    check(value == 8'd0, "STATUS ignores writes");
    write_reg(3'h6, 8'h05);
    read_reg(3'h6, value);
    check(value == 8'd32, "TRIM ignores writes");
    read_reg(3'h4, value);
    check(value == 8'd45, "CODE shows CODE_SET while off");
    read_reg(3'h5, value);
    check(value == 8'd27, "DCC shows DCC_SET under manual_dcc");
    read_reg(3'h7, value);
    check(value == 8'd0, "unused address reads 0");
    write_reg(3'h0, 8'd0);
    write_reg(3'h2, 8'd32);
    end_case("registers");

    // sequencer timing and a search from a code far from the band
    begin_case("sequencer");
    write_reg(3'h1, 8'd2);
    write_reg(3'h0, ctrl_word(1, 2'd2, 0, 0, 0));
    for (int i = 0; i < 4 && !bias_fast; i++) begin
      @(posedge ref_clk);
      #1;
    end
    check(en && bias_fast && search && !searching, "bias phase starts with bias_fast and search");
    check(code == 6'd2, "ring starts at CODE_SET");
    bias_cycles = 0;
    while (bias_fast) begin
      bias_cycles++;
      @(posedge ref_clk);
      #1;
    end
    check(bias_cycles == 80, $sformatf("bias_fast held for %0d cycles, not 80", bias_cycles));
    check(searching && search && en, "search follows the bias phase");
    search_cycles = 0;
    while (search) begin
      search_cycles++;
      @(posedge ref_clk);
      #1;
    end
    $display("  search took %0d cycles, ended at code %0d (best %0d)", search_cycles, code,
             best_code(32, band_scale));
    check(search_cycles == 7 * 16 + 3 * 32 + 4 * 64, "search length");
    check(code == best_code(32, band_scale) || in_window(), "search ends in band");
    end_case("sequencer");

    begin_case("lock_8g");
    wait_lock(400, taken);
    $display("  lock %0d cycles after the search", taken);
    check(taken > 0, "lock declared");
    check(!lol && !cal_fail, "no lol or cal_fail");
    read_reg(3'h3, value);
    check(value == 8'b0000_0001, "STATUS shows lock alone");
    read_reg(3'h4, value);
    check(value == {2'b00, code}, "CODE register shows the code");
    end_case("lock_8g");

    // tracking on window flags: the bands slow down until the code must rise
    begin_case("tracking_flags");
    code_before = code;
    for (int i = 0; i < 60; i++) begin
      band_scale = band_scale * 0.999;
      cycles(64);
      check(plant_locked, "loop stays locked while the bands drift");
    end
    $display("  code %0d to %0d with bands 5.8 %% slower", code_before, code);
    check(code > code_before + 1, "code steps up as the bands slow");
    check(lock, "lock held through flag steps");
    check(!lol, "no lol");
    end_case("tracking_flags");

    // tracking on wrong counts alone: flags dead, the band jumps out of hold range
    begin_case("tracking_count");
    flags_dead = 1;
    code_before = code;
    band_scale = band_scale * 1.075;
    cycles(5);
    check(!plant_locked, "band jump breaks lock");
    for (int i = 0; i < 100 && lock; i++) cycles(1);
    check(!lock, "lock drops on the wrong count");
    wait_lock(2000, taken);
    $display("  code %0d to %0d, relocked after %0d cycles", code_before, code, taken);
    check(taken > 0 && code < code_before, "count error steps the code down and relocks");
    check(!lol, "no lol");
    flags_dead = 0;
    end_case("tracking_count");

    // sampled ripple on a window flag neither steps the code nor holds off lock
    begin_case("flag_ripple");
    flag_chatter = 1;
    write_reg(3'h0, ctrl_word(1, 2'd2, 0, 0, 1));
    cycles(3);
    wait_lock(1200, taken);
    check(taken > 0, "locks with a chattering flag");
    code_before = code;
    cycles(600);
    check(lock && code == code_before, "lock held and no step");
    flag_chatter = 0;
    end_case("flag_ripple");

    // duty loop: the trim cancels the offset, so the live codes stay within a
    // step and a trim step of 50 %
    begin_case("duty_loop");
    write_reg(3'h0, ctrl_word(1, 2'd2, 0, 0, 1));
    worst_live_duty = 0.0;
    dcc_jumps = 0;
    zero_cycles = 0;
    zero_moves = 0;
    wait (!search);
    cycles(1200);
    $display("  dcc at %0d, port duty %0.2f %%, trim %0d leaves %0.3f %%", dcc_code, port_duty, det_trim,
             comparator_error);
    check(port_duty > 49.75 && port_duty < 50.25, "first pass settles within half a step of 50 %");
    check(trimmed(), "first trim cancels the offset to within one trim step");
    read_reg(3'h6, value);
    check(value == {2'b00, det_trim}, "TRIM reads back the trim code");
    watch_duty = 1;
    detector_offset = -0.7;
    cycles(3 * 4600);
    watch_duty = 0;
    $display("  dcc at %0d, port duty %0.2f %%, trim %0d leaves %0.3f %%, live codes within %0.2f %% of 50 %%",
             dcc_code, port_duty, det_trim, comparator_error, worst_live_duty);
    check(port_duty > 49.75 && port_duty < 50.25, "repeat settles within half a step");
    check(trimmed(), "repeat trim cancels the new offset to within one trim step");
    read_reg(3'h6, value);
    check(value == {2'b00, det_trim}, "TRIM reads back the new trim code");
    check(worst_live_duty > 0.0 && worst_live_duty < duty_per_code + trim_step + 0.05,
          "every live code within a step and a trim step of 50 %");
    check(dcc_jumps == 0, "dcc moves one step at a time");
    check(zero_cycles >= 3 * 6 * 32, $sformatf("zero high for %0d cycles over three passes", zero_cycles));
    check(zero_moves == 0, "dcc holds while zero is high");
    detector_offset = 0.8;
    end_case("duty_loop");

    // ratio change while locked
    begin_case("ratio_change");
    seen_search = 0;
    write_reg(3'h0, ctrl_word(1, 2'd0, 0, 0, 0));
    cycles(3);
    check(searching && !lock, "ratio change starts a search and drops lock");
    wait_lock(1200, taken);
    check(taken > 0, "locks at 6 GHz");
    check(code == best_code(24, band_scale) || in_window(), "6 GHz code in band");
    $display("  code %0d at 6 GHz", code);
    end_case("ratio_change");

    begin_case("restart");
    write_reg(3'h0, ctrl_word(1, 2'd1, 0, 0, 0));
    wait_lock(1200, taken);
    check(taken > 0, "locks at 7 GHz");
    write_reg(3'h0, ctrl_word(1, 2'd1, 0, 0, 1));
    cycles(3);
    check(searching && !lock, "restart starts a search");
    wait_lock(1200, taken);
    check(taken > 0, "locks again after restart");
    $display("  code %0d at 7 GHz", code);
    end_case("restart");

    // drift that exhausts the code: bands slow until 63 is not enough
    begin_case("lol");
    write_reg(3'h0, ctrl_word(1, 2'd2, 0, 0, 0));
    wait_lock(1200, taken);
    check(taken > 0, "locks at 8 GHz");
    seen_lol = 0;
    for (int i = 0; i < 400 && !seen_lol; i++) begin
      band_scale = band_scale * 0.997;
      cycles(64);
      if (lol) seen_lol = 1;
    end
    $display("  lol at band scale %0.3f, code %0d", band_scale, code);
    check(seen_lol, "lol raised");
    cycles(3);
    check(!lock, "lock dropped");
    check(searching || cal_fail, "back to the search");
    end_case("lol");

    // calibration that can't succeed: 8 GHz lies beyond code 63's window but in hold range
    begin_case("cal_fail");
    band_scale = 8.0 / (CODE0_GHZ * (CODE_RATIO ** 63)) / 1.03;
    write_reg(3'h0, ctrl_word(1, 2'd2, 0, 0, 1));
    cycles(4);
    wait (!search);
    $display("  search ended at code %0d, searching %0d, x %0.3f", code, searching, x_need);
    check(code == 6'd63, "search ends at code 63");
    cycles(500);
    check(cal_fail, "cal_fail raised");
    check(!lock && !lol, "no lock and no lol");
    read_reg(3'h3, value);
    check(value[2] == 1'b1, "STATUS shows cal_fail");
    end_case("cal_fail");

    // a search ending at code 63 that does lock must not raise cal_fail
    begin_case("top_code_locks");
    band_scale = 8.0 / (CODE0_GHZ * (CODE_RATIO ** 63)) / 1.01;
    write_reg(3'h0, ctrl_word(1, 2'd2, 0, 0, 1));
    wait_lock(1500, taken);
    check(taken > 0 && code == 6'd63, "locks at code 63");
    cycles(300);
    check(!cal_fail && !lol, "no cal_fail");
    end_case("top_code_locks");

    // manual band and manual duty
    begin_case("manual");
    band_scale = 1.0;
    write_reg(3'h1, 8'd41);
    write_reg(3'h2, 8'd20);
    write_reg(3'h0, ctrl_word(1, 2'd2, 1, 1, 0));
    cycles(5);
    check(!searching && !search && code == 6'd41, "manual band holds CODE_SET with the loop closed");
    check(dcc_code == 6'd20 && !chop && !det_zero, "manual duty holds DCC_SET");
    check(trimmed(), "manual duty keeps the last trim");
    band_scale = 0.985;
    cycles(600);
    check(code == 6'd41, "no tracking step in manual band");
    write_reg(3'h1, 8'd42);
    cycles(3);
    check(code == 6'd42, "manual code follows CODE_SET");
    write_reg(3'h0, 8'd0);
    cycles(3);
    check(!en && !bias_fast && !search && !lock, "off");
    end_case("manual");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(REF_PERIOD * 200000);
    $display("  FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
