// Lecuro controller, clocked by ref. The port keeps the name ref, which is a
// keyword in SystemVerilog, as an escaped identifier.
module lecuro_ctrl (
    input  logic       \ref ,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       fine_hi,
    input  logic       fine_lo,
    input  logic       duty_hi,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       en,
    output logic       bias_fast,
    output logic       search,
    output logic [1:0] ratio,
    output logic [5:0] code,
    output logic [5:0] dcc_code,
    output logic       chop,
    output logic       det_zero,
    output logic [5:0] det_trim,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       searching
);

  logic       clk, ref_rst_n;
  logic       enable, manual_code, manual_dcc, recal, tracking;
  logic [5:0] code_set, dcc_set;
  logic [9:0] edges;
  logic       fine_hi_sync, fine_lo_sync, duty_hi_sync;

  assign clk = \ref ;

  lecuro_reset_sync u_reset_sync (
      .clk     (clk),
      .rst_n_in(rst_n),
      .rst_n   (ref_rst_n)
  );

  lecuro_regs u_regs (
      .clk        (clk),
      .rst_n      (ref_rst_n),
      .addr       (addr),
      .wdata      (wdata),
      .we         (we),
      .rdata      (rdata),
      .enable     (enable),
      .ratio      (ratio),
      .manual_code(manual_code),
      .manual_dcc (manual_dcc),
      .recal      (recal),
      .code_set   (code_set),
      .dcc_set    (dcc_set),
      .lock       (lock),
      .lol        (lol),
      .cal_fail   (cal_fail),
      .searching  (searching),
      .code       (code),
      .dcc_code   (dcc_code),
      .det_trim   (det_trim)
  );

  lecuro_sync #(.WIDTH(3)) u_flag_sync (
      .clk  (clk),
      .rst_n(ref_rst_n),
      .d    ({fine_hi, fine_lo, duty_hi}),
      .q    ({fine_hi_sync, fine_lo_sync, duty_hi_sync})
  );

  lecuro_edge_count #(.WIDTH(10)) u_edge_count (
      .clk     (clk),
      .rst_n   (ref_rst_n),
      .fb_rst_n(rst_n),
      .fb      (fb),
      .edges   (edges)
  );

  lecuro_band u_band (
      .clk        (clk),
      .rst_n      (ref_rst_n),
      .enable     (enable),
      .manual_code(manual_code),
      .recal      (recal),
      .code_set   (code_set),
      .edges      (edges),
      .fine_hi    (fine_hi_sync),
      .fine_lo    (fine_lo_sync),
      .en         (en),
      .bias_fast  (bias_fast),
      .search     (search),
      .code       (code),
      .tracking   (tracking),
      .searching  (searching),
      .lock       (lock),
      .lol        (lol),
      .cal_fail   (cal_fail)
  );

  lecuro_duty u_duty (
      .clk     (clk),
      .rst_n   (ref_rst_n),
      .run     (tracking),
      .hold    (manual_dcc || !en),
      .dcc_set (dcc_set),
      .duty_hi (duty_hi_sync),
      .dcc_code(dcc_code),
      .chop    (chop),
      .det_zero(det_zero),
      .det_trim(det_trim)
  );

endmodule
