`timescale 1ns / 1ps

// Residue requantizer, 16 bits to 0..16 units, first order
module mikal_requantizer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] residue,
    output logic [4:0]  units
);

  logic [11:0] error;
  logic [16:0] sum;

  assign sum   = {1'b0, residue} + {5'd0, error};
  assign units = sum[16:12];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) error <= '0;
    else        error <= sum[11:0];
  end

endmodule
