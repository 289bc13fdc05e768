`timescale 1ps / 1ps

// Reset test: every flop starts unknown, reset is pulsed with all inputs known,
// and every output bit left at x or z is counted.
module lecuro_reset_tb;

  localparam int OUTPUT_BITS = 8 + 1 + 1 + 1 + 2 + 6 + 6 + 1 + 1 + 6 + 4;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic [7:0] rdata;
  logic en, bias_fast, search, chop, det_zero, lock, lol, cal_fail, searching;
  logic [1:0] ratio;
  logic [5:0] code, dcc_code, det_trim;

  lecuro_ctrl dut (
      .\ref     (ref_clk),
      .rst_n    (rst_n),
      .fb       (1'b0),
      .fine_hi  (1'b0),
      .fine_lo  (1'b0),
      .duty_hi  (1'b0),
      .addr     (3'h3),
      .wdata    (8'h00),
      .we       (1'b0),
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

  always #2000 ref_clk = ~ref_clk;

  logic [OUTPUT_BITS-1:0] outputs, unknown;
  assign outputs = {rdata, en, bias_fast, search, ratio, code, dcc_code, chop, det_zero, det_trim,
                    lock, lol, cal_fail, searching};

  int unknown_before, count;

  initial begin
    // outputs before reset, to show the test starts from x
    #9000;
    unknown_before = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_before++;

    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #500 rst_n = 1'b1;

    // Any bit unknown at one of the next eight cycles counts once.
    unknown = '0;
    repeat (8) begin
      @(posedge ref_clk);
      #500;
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    end
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (unknown[i]) count++;

    $display("unknown_before_reset = %0d of %0d", unknown_before, OUTPUT_BITS);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
