`timescale 1ns / 1ps

// Swap pattern generator, x^25 + x^22 + 1
module mikal_lfsr #(
    parameter logic [24:0] SEED = 25'h155_5555
) (
    input  logic clk,
    input  logic rst_n,
    output logic pattern
);

  logic [24:0] state;

  if (SEED == '0) begin : g_seed_check
    $error("mikal_lfsr: SEED must not be zero");
  end

  // Fibonacci form, state[i] holds the output i steps ahead
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= SEED;
    else        state <= {state[0] ^ state[22], state[24:1]};
  end

  assign pattern = state[0];

endmodule
