`timescale 1ns / 1ps

// Pump trim code from the gain count. The wanted unit current is K / dcount,
// and we pick the code whose nominal current, 3.5 uA x 6^(code/31), is nearest.
// The comparison is done on dcount against integer thresholds that are worked
// out at elaboration, so no divider is built.
module mikal_trim #(
    // K in pA x count
    parameter longint K     = 64'd1_179_563_321,
    parameter int     WIDTH = 15
) (
    input  logic signed [WIDTH-1:0] dcount,
    output logic        [4:0]       code,
    output logic                    saturated
);

  // 6^(1/31) in Q30
  localparam longint RATIO = 64'd1_137_631_276;

  // Nominal unit current of a code in pA, within 3 pA of the exact value
  function automatic longint unit_current(int index);
    longint current;
    current = 64'd3_500_000;
    for (int i = 0; i < index; i++) current = (current * RATIO + (64'd1 << 29)) >>> 30;
    return current;
  endfunction

  function automatic longint ceil_div(longint a, longint b);
    return (a + b - 64'd1) / b;
  endfunction

  localparam longint LOW_LIMIT  = K / unit_current(0);
  localparam longint HIGH_LIMIT = ceil_div(K, unit_current(31));

  logic signed [63:0] wide;
  logic        [30:0] above;

  assign wide = 64'(dcount);

  // Code k + 1 or higher while dcount is below K over the midpoint of k and k + 1
  for (genvar k = 0; k < 31; k++) begin : g_threshold
    localparam longint THRESHOLD = ceil_div(2 * K, unit_current(k) + unit_current(k + 1));
    assign above[k] = wide < THRESHOLD;
  end

  always_comb begin
    code = '0;
    for (int k = 0; k < 31; k++) code = code + {4'd0, above[k]};
  end

  // Wanted current outside 3.5 to 21 uA, or no gain at all
  assign saturated = (wide <= 0) || (wide > LOW_LIMIT) || (wide < HIGH_LIMIT);

endmodule
