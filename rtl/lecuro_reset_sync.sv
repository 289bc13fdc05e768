// Reset into the ref domain: asserted at once, released two ref edges later
module lecuro_reset_sync (
    input  logic clk,
    input  logic rst_n_in,
    output logic rst_n
);

  logic release_meta;

  always_ff @(posedge clk or negedge rst_n_in) begin
    if (!rst_n_in) begin
      release_meta <= 1'b0;
      rst_n        <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      rst_n        <= release_meta;
    end
  end

endmodule
