`timescale 1ns / 1ps

// First-order modulator for the divider modulus
module mikal_modulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  nint,
    input  logic [15:0] frac,
    output logic [15:0] residue,
    output logic [3:0]  p
);

  logic carry;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {carry, residue} <= '0;
    else        {carry, residue} <= {1'b0, residue} + {1'b0, frac};
  end

  // p is the carry register on top of the static integer part, so the divider
  // sees a valid modulus (nint) from reset on.
  assign p = 4'(nint - 5'd16) + {3'd0, carry};

endmodule
