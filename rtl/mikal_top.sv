`timescale 1ns / 1ps

// MIKAL logic top: the loop path, the APB registers and the reference-domain
// sequencer, with the few loop-clock registers that time standby entry and
// exit to a divider edge. The divider edges are counted on the loop clock in
// gray code and read in the reference domain. Outputs that the sequencer and
// the loop clock both drive are ORed, and the sequencer never changes its
// side of an OR while the loop clock side could move.
module mikal_top #(
    parameter int     BIAS_CYCLES  = 250,
    parameter int     OPAMP_CYCLES = 25,
    // divider and retimer latency in whole ring periods
    parameter int     LAT          = 4,
    parameter longint TRIM_K       = 64'd1_179_563_321,
    parameter logic [24:0] SWAP_SEED = 25'h155_5555
) (
  // APB, pclk domain
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel, penable, pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // reference domain
  input  logic        ref_clk,
  input  logic        pha, phb,
  input  logic        late,
  // to the analog top
  output logic [3:0]  p,
  output logic        swap,
  output logic [15:0] sel,
  output logic [4:0]  band,
  output logic [4:0]  trim,
  output logic        bias_en,
  output logic        vrsel0,
  output logic        vrsel1,
  output logic        mute,
  output logic        div_rst,
  output logic        filter_rst,
  output logic        hold,
  output logic        lp,
  output logic        park,
  output logic        oe
);

  localparam int EDGE_BITS = 14;

  // Reference domain reset
  logic ref_rst_n;

  mikal_sync reset_sync (
      .clk   (ref_clk),
      .rst_n (presetn),
      .d     (1'b1),
      .q     (ref_rst_n)
  );

  // Registers
  logic        enable;
  logic        standby;
  logic        dac_en;
  logic        swap_en;
  logic        dwa_en;
  logic        band_force;
  logic        trim_force;
  logic [4:0]  nint;
  logic [15:0] frac;
  logic [4:0]  band_value;
  logic [4:0]  trim_value;
  logic        clear_lost;
  logic [3:0]  state;
  logic        lock;
  logic        lost;
  logic        cal_fail;
  logic [7:0]  loss_count;
  logic [13:0] search_count;
  logic [14:0] dcount;

  mikal_regs regs (
      .pclk         (pclk),
      .presetn      (presetn),
      .psel         (psel),
      .penable      (penable),
      .pwrite       (pwrite),
      .paddr        (paddr),
      .pwdata       (pwdata),
      .prdata       (prdata),
      .pready       (pready),
      .pslverr      (pslverr),
      .ref_clk      (ref_clk),
      .ref_rst_n    (ref_rst_n),
      .enable       (enable),
      .standby      (standby),
      .dac_en       (dac_en),
      .swap_en      (swap_en),
      .dwa_en       (dwa_en),
      .band_force   (band_force),
      .trim_force   (trim_force),
      .nint         (nint),
      .frac         (frac),
      .band_value   (band_value),
      .trim_value   (trim_value),
      .clear_lost   (clear_lost),
      .state        (state),
      .lock         (lock),
      .lost         (lost),
      .cal_fail     (cal_fail),
      .band         (band),
      .trim         (trim),
      .loss_count   (loss_count),
      .search_count (search_count),
      .dcount       (dcount)
  );

  // Loop clock and divider edge count
  logic                 loop_clock;
  logic [EDGE_BITS-1:0] edge_count;
  logic [EDGE_BITS-1:0] edge_next;
  logic [EDGE_BITS-1:0] edge_gray;
  logic [EDGE_BITS-1:0] edge_gray_sync;
  logic [EDGE_BITS-1:0] edge_binary;
  logic [EDGE_BITS-1:0] edges;

  assign loop_clock = ~(pha | phb);
  assign edge_next  = edge_count + 1'b1;

  // The count is only cleared with the whole block, while the divider is held
  always_ff @(posedge loop_clock or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      edge_count <= '0;
      edge_gray  <= '0;
    end else begin
      edge_count <= edge_next;
      edge_gray  <= edge_next ^ (edge_next >> 1);
    end
  end

  mikal_sync #(
      .WIDTH (EDGE_BITS)
  ) edge_sync (
      .clk   (ref_clk),
      .rst_n (ref_rst_n),
      .d     (edge_gray),
      .q     (edge_gray_sync)
  );

  for (genvar i = 0; i < EDGE_BITS; i++) begin : g_gray
    assign edge_binary[i] = ^edge_gray_sync[EDGE_BITS-1:i];
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) edges <= '0;
    else            edges <= edge_binary;
  end

  // Late pulse catcher. A late pulse can be shorter than a reference period,
  // so it sets this flop asynchronously and the next reference edge clears it
  // after the synchronizer has sampled it.
  logic late_caught;
  logic late_seen;

  always_ff @(posedge ref_clk or posedge late) begin
    if (late) late_caught <= 1'b1;
    else      late_caught <= 1'b0;
  end

  mikal_sync late_sync (
      .clk   (ref_clk),
      .rst_n (ref_rst_n),
      .d     (late_caught),
      .q     (late_seen)
  );

  // Standby entry and exit on the loop clock
  logic       loop_clear;
  logic       stop_request;
  logic       wake_pending;
  logic [2:0] stop_chain;
  logic       stopped;
  logic       stopped_sync;
  logic       first_edge;
  logic       first_edge_sync;
  logic       waking;

  always_ff @(posedge loop_clock or posedge loop_clear) begin
    if (loop_clear) begin
      stop_chain <= '0;
      first_edge <= 1'b0;
    end else begin
      stop_chain <= {stop_chain[1:0], stop_request};
      first_edge <= 1'b1;
    end
  end

  assign stopped = stop_chain[2];
  assign waking  = wake_pending & ~first_edge;

  mikal_sync stopped_synchronizer (
      .clk   (ref_clk),
      .rst_n (ref_rst_n),
      .d     (stopped),
      .q     (stopped_sync)
  );

  mikal_sync first_edge_synchronizer (
      .clk   (ref_clk),
      .rst_n (ref_rst_n),
      .d     (first_edge),
      .q     (first_edge_sync)
  );

  // Sequencer
  logic        seq_mute;
  logic        seq_div_rst;
  logic        seq_hold;
  logic        loop_run;
  logic [4:0]  loop_nint;
  logic [15:0] loop_frac;
  logic        loop_dac_en;
  logic        loop_swap_en;
  logic        loop_dwa_en;

  mikal_sequencer #(
      .BIAS_CYCLES  (BIAS_CYCLES),
      .OPAMP_CYCLES (OPAMP_CYCLES),
      .TRIM_K       (TRIM_K),
      .EDGE_BITS    (EDGE_BITS)
  ) sequencer (
      .clk          (ref_clk),
      .rst_n        (ref_rst_n),
      .enable       (enable),
      .standby      (standby),
      .dac_en       (dac_en),
      .swap_en      (swap_en),
      .dwa_en       (dwa_en),
      .band_force   (band_force),
      .trim_force   (trim_force),
      .nint         (nint),
      .frac         (frac),
      .band_value   (band_value),
      .trim_value   (trim_value),
      .clear_lost   (clear_lost),
      .edges        (edges),
      .late         (late_seen),
      .stopped      (stopped_sync),
      .first_edge   (first_edge_sync),
      .bias_en      (bias_en),
      .vrsel0       (vrsel0),
      .vrsel1       (vrsel1),
      .park         (park),
      .div_rst      (seq_div_rst),
      .mute         (seq_mute),
      .filter_rst   (filter_rst),
      .hold         (seq_hold),
      .lp           (lp),
      .oe           (oe),
      .band         (band),
      .trim         (trim),
      .loop_run     (loop_run),
      .loop_clear   (loop_clear),
      .loop_nint    (loop_nint),
      .loop_frac    (loop_frac),
      .loop_dac_en  (loop_dac_en),
      .loop_swap_en (loop_swap_en),
      .loop_dwa_en  (loop_dwa_en),
      .stop_request (stop_request),
      .wake_pending (wake_pending),
      .state        (state),
      .lock         (lock),
      .lost         (lost),
      .cal_fail     (cal_fail),
      .loss_count   (loss_count),
      .search_count (search_count),
      .dcount       (dcount)
  );

  // Loop path
  logic [3:0] loop_p;

  mikal_loop #(
      .SWAP_SEED (SWAP_SEED)
  ) loop (
      .pha     (pha),
      .phb     (phb),
      .rst_n   (loop_run),
      .nint    (loop_nint),
      .frac    (loop_frac),
      .dac_en  (loop_dac_en),
      .swap_en (loop_swap_en),
      .dwa_en  (loop_dwa_en),
      .p       (loop_p),
      .swap    (swap),
      .sel     (sel)
  );

  // Analog controls
  assign mute    = seq_mute | stopped | waking;
  assign div_rst = seq_div_rst | stopped;
  assign hold    = seq_hold | waking;

  // First cycle after a standby exit, shortened by the latency
  assign p = waking ? (loop_p > 4'(LAT) ? loop_p - 4'(LAT) : 4'd0) : loop_p;

endmodule
