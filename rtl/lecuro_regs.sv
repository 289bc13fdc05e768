// Register block on a simple synchronous port: writes take effect on the
// clock edge with we high, and rdata is registered, so it shows the register
// at addr one cycle later. Writing CTRL with restart set, with a new ratio or
// with a new manual_code sends one recal pulse to the band controller.
module lecuro_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic       enable,
    output logic [1:0] ratio,
    output logic       manual_code,
    output logic       manual_dcc,
    output logic       recal,
    output logic [5:0] code_set,
    output logic [5:0] dcc_set,

    input  logic       lock,
    input  logic       lol,
    input  logic       cal_fail,
    input  logic       searching,
    input  logic [5:0] code,
    input  logic [5:0] dcc_code,
    input  logic [5:0] det_trim
);

  localparam logic [2:0] ADDR_CTRL = 3'h0;
  localparam logic [2:0] ADDR_CODE_SET = 3'h1;
  localparam logic [2:0] ADDR_DCC_SET = 3'h2;
  localparam logic [2:0] ADDR_STATUS = 3'h3;
  localparam logic [2:0] ADDR_CODE = 3'h4;
  localparam logic [2:0] ADDR_DCC = 3'h5;
  localparam logic [2:0] ADDR_TRIM = 3'h6;

  logic write_ctrl;
  assign write_ctrl = we && addr == ADDR_CTRL;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      ratio       <= 2'd0;
      manual_code <= 1'b0;
      manual_dcc  <= 1'b0;
      recal       <= 1'b0;
      code_set    <= 6'd32;
      dcc_set     <= 6'd32;
    end else begin
      recal <= 1'b0;
      if (write_ctrl) begin
        enable      <= wdata[0];
        ratio       <= wdata[2:1];
        manual_code <= wdata[3];
        manual_dcc  <= wdata[4];
        recal       <= wdata[5] || wdata[2:1] != ratio || wdata[3] != manual_code;
      end
      if (we && addr == ADDR_CODE_SET) code_set <= wdata[5:0];
      if (we && addr == ADDR_DCC_SET) dcc_set <= wdata[5:0];
    end
  end

  // reads
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= 8'd0;
    end else begin
      case (addr)
        ADDR_CTRL:     rdata <= {3'b000, manual_dcc, manual_code, ratio, enable};
        ADDR_CODE_SET: rdata <= {2'b00, code_set};
        ADDR_DCC_SET:  rdata <= {2'b00, dcc_set};
        ADDR_STATUS:   rdata <= {4'b0000, searching, cal_fail, lol, lock};
        ADDR_CODE:     rdata <= {2'b00, code};
        ADDR_DCC:      rdata <= {2'b00, dcc_code};
        ADDR_TRIM:     rdata <= {2'b00, det_trim};
        default:       rdata <= 8'd0;
      endcase
    end
  end

endmodule
