// Counts both edges of fb and hands the total to the ref domain.
// Each edge has its own Gray counter clocked by fb, so only one bit of either
// counter moves per edge and the two-flop synchronisers can never catch a
// torn value. The ref side converts both back to binary and adds them modulo
// 2^WIDTH, which is all that a difference over one count window needs. The fb
// side takes the raw reset, because fb may be still while reset is applied.
module lecuro_edge_count #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             fb_rst_n,
    input  logic             fb,
    output logic [WIDTH-1:0] edges
);

  logic [WIDTH-1:0] rise_bin, rise_gray, fall_bin, fall_gray;
  logic [WIDTH-1:0] rise_sync, fall_sync;
  logic [WIDTH-1:0] rise_count, fall_count;

  // fb domain
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      rise_bin  <= '0;
      rise_gray <= '0;
    end else begin
      rise_bin  <= rise_bin + 1'b1;
      rise_gray <= (rise_bin + 1'b1) ^ ((rise_bin + 1'b1) >> 1);
    end
  end

  always_ff @(negedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fall_bin  <= '0;
      fall_gray <= '0;
    end else begin
      fall_bin  <= fall_bin + 1'b1;
      fall_gray <= (fall_bin + 1'b1) ^ ((fall_bin + 1'b1) >> 1);
    end
  end

  // into ref
  lecuro_sync #(.WIDTH(WIDTH)) u_rise_sync (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (rise_gray),
      .q    (rise_sync)
  );

  lecuro_sync #(.WIDTH(WIDTH)) u_fall_sync (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (fall_gray),
      .q    (fall_sync)
  );

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
    logic [WIDTH-1:0] binary;
    for (int i = 0; i < WIDTH; i++) binary[i] = ^(gray >> i);
    return binary;
  endfunction

  assign rise_count = gray_to_binary(rise_sync);
  assign fall_count = gray_to_binary(fall_sync);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) edges <= '0;
    else edges <= rise_count + fall_count;
  end

endmodule
