`timescale 1ns / 1ps

// Loop path of the fractional-N divider: modulator, residue requantizer, unit
// selection and phase-path swap. Every register is clocked on the falling edge
// of (pha OR phb), which comes after both retimed pulses have ended whichever
// way the paths are swapped. We set p for the divider edge after next, and the
// selects for the next comparison from the residue of the previous clock, which
// is the residue that belongs to that comparison.
module mikal_loop #(
    // Alternating ones and zeros make swap toggle on each of the first 26 loop
    // clocks after reset. The ten-cycle transistor benches rely on that.
    parameter logic [24:0] SWAP_SEED = 25'h155_5555
) (
    input  logic        pha,
    input  logic        phb,
    input  logic        rst_n,
    input  logic [4:0]  nint,
    input  logic [15:0] frac,
    input  logic        dac_en,
    input  logic        swap_en,
    input  logic        dwa_en,
    output logic [3:0]  p,
    output logic        swap,
    output logic [15:0] sel
);

  // Loop clock
  logic loop_clock;

  assign loop_clock = ~(pha | phb);

  // Modulus and residue
  logic [15:0] residue;

  mikal_modulator modulator (
      .clk     (loop_clock),
      .rst_n   (rst_n),
      .nint    (nint),
      .frac    (frac),
      .residue (residue),
      .p       (p)
  );

  // Late units for the next comparison
  logic [4:0] level;
  logic [4:0] units;

  mikal_requantizer requantizer (
      .clk     (loop_clock),
      .rst_n   (rst_n),
      .residue (residue),
      .units   (level)
  );

  assign units = dac_en ? level : 5'd0;

  logic [15:0] late;

  mikal_dwa dwa (
      .clk    (loop_clock),
      .rst_n  (rst_n),
      .enable (dwa_en),
      .units  (units),
      .late   (late)
  );

  // Path swap
  logic pattern;
  logic swap_next;

  mikal_lfsr #(
      .SEED (SWAP_SEED)
  ) lfsr (
      .clk     (loop_clock),
      .rst_n   (rst_n),
      .pattern (pattern)
  );

  assign swap_next = swap_en & pattern;

  // With swap = 1 the late edge arrives on pha, so every select flips with it
  always_ff @(posedge loop_clock or negedge rst_n) begin
    if (!rst_n) begin
      swap <= 1'b0;
      sel  <= '0;
    end else begin
      swap <= swap_next;
      sel  <= late ^ {16{swap_next}};
    end
  end

endmodule
