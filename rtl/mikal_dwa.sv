`timescale 1ns / 1ps

// Unit selection, data-weighted averaging or plain thermometer
module mikal_dwa (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [4:0]  units,
    output logic [15:0] late
);

  logic [3:0]  pointer;
  logic [15:0] thermometer;
  logic [15:0] rotated;

  always_comb begin
    for (int i = 0; i < 16; i++) thermometer[i] = 5'(i) < units;
  end

  assign rotated = (thermometer << pointer) | (thermometer >> (5'd16 - {1'b0, pointer}));
  assign late    = enable ? rotated : thermometer;

  // Sixteen units wrap the pointer onto itself, so bit 4 of units is not needed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)      pointer <= '0;
    else if (enable) pointer <= pointer + units[3:0];
    else             pointer <= '0;
  end

endmodule
