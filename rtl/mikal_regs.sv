`timescale 1ns / 1ps

// APB register block and its two crossings. Settings go to the reference
// domain as one bundle under a toggle request and acknowledge, so the sequencer
// always sees a coherent set. Status comes back the same way: the reference
// side loads a hold register and toggles a flag, and reloads only after the
// APB side has taken the copy and toggled its acknowledge back.
module mikal_regs (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        ref_clk,
    input  logic        ref_rst_n,
    output logic        enable,
    output logic        standby,
    output logic        dac_en,
    output logic        swap_en,
    output logic        dwa_en,
    output logic        band_force,
    output logic        trim_force,
    output logic [4:0]  nint,
    output logic [15:0] frac,
    output logic [4:0]  band_value,
    output logic [4:0]  trim_value,
    output logic        clear_lost,

    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        lost,
    input  logic        cal_fail,
    input  logic [4:0]  band,
    input  logic [4:0]  trim,
    input  logic [7:0]  loss_count,
    input  logic [13:0] search_count,
    input  logic [14:0] dcount
);

  localparam logic [7:0] ADDR_CTRL    = 8'h00;
  localparam logic [7:0] ADDR_DIV     = 8'h04;
  localparam logic [7:0] ADDR_BAND    = 8'h08;
  localparam logic [7:0] ADDR_TRIM    = 8'h0C;
  localparam logic [7:0] ADDR_STATUS  = 8'h10;
  localparam logic [7:0] ADDR_MEASURE = 8'h14;

  // clear toggle, trim, band, frac, nint, ctrl
  localparam int SETTINGS_BITS = 39;
  localparam logic [6:0]  CTRL_RESET = 7'b001_1100;
  localparam logic [SETTINGS_BITS-1:0] SETTINGS_RESET =
      {1'b0, 5'd16, 5'd16, 16'd0, 5'd24, CTRL_RESET};

  localparam int STATUS_BITS = 54;

  // APB side reset
  logic pclk_rst_n;

  mikal_sync reset_sync (
      .clk   (pclk),
      .rst_n (presetn),
      .d     (1'b1),
      .q     (pclk_rst_n)
  );

  // Register writes
  logic [6:0]  ctrl;
  logic [4:0]  div_nint;
  logic [15:0] div_frac;
  logic [4:0]  band_reg;
  logic [4:0]  trim_reg;
  logic        clear_toggle;
  logic        write;
  logic        div_good;
  logic        changed;

  // Bits above the DIV fields are ignored
  logic unused_write_bits;

  assign unused_write_bits = ^pwdata[31:21];

  assign write    = psel & penable & pwrite;
  assign div_good = pwdata[20:16] >= 5'd16 && pwdata[20:16] <= 5'd24
                    && !(pwdata[20:16] == 5'd24 && pwdata[15:0] != 16'd0);
  assign pready   = 1'b1;
  assign pslverr  = write && paddr == ADDR_DIV && !div_good;

  assign changed = write && (paddr == ADDR_CTRL || paddr == ADDR_BAND || paddr == ADDR_TRIM
                             || (paddr == ADDR_DIV && div_good)
                             || (paddr == ADDR_STATUS && pwdata[5]));

  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      {clear_toggle, trim_reg, band_reg, div_frac, div_nint, ctrl} <= SETTINGS_RESET;
    end else if (write) begin
      case (paddr)
        ADDR_CTRL: ctrl <= pwdata[6:0];
        ADDR_DIV:  if (div_good) {div_nint, div_frac} <= pwdata[20:0];
        ADDR_BAND: band_reg <= pwdata[4:0];
        ADDR_TRIM: trim_reg <= pwdata[4:0];
        ADDR_STATUS: if (pwdata[5]) clear_toggle <= ~clear_toggle;
        default: ;
      endcase
    end
  end

  // Settings request
  logic [SETTINGS_BITS-1:0] transfer;
  logic                     request;
  logic                     pending;
  logic                     acknowledge;
  logic                     acknowledge_sync;
  logic                     launch;

  mikal_sync acknowledge_synchronizer (
      .clk   (pclk),
      .rst_n (pclk_rst_n),
      .d     (acknowledge),
      .q     (acknowledge_sync)
  );

  assign launch = pending && request == acknowledge_sync;

  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      transfer <= SETTINGS_RESET;
      request  <= 1'b0;
      pending  <= 1'b0;
    end else begin
      if (launch) begin
        transfer <= {clear_toggle, trim_reg, band_reg, div_frac, div_nint, ctrl};
        request  <= ~request;
      end
      pending <= (pending && !launch) || changed;
    end
  end

  // Settings capture, reference side
  logic [SETTINGS_BITS-1:0] settings;
  logic                     request_sync;

  mikal_sync request_synchronizer (
      .clk   (ref_clk),
      .rst_n (ref_rst_n),
      .d     (request),
      .q     (request_sync)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      settings    <= SETTINGS_RESET;
      acknowledge <= 1'b0;
      clear_lost  <= 1'b0;
    end else begin
      clear_lost <= 1'b0;
      if (request_sync != acknowledge) begin
        settings    <= transfer;
        acknowledge <= request_sync;
        clear_lost  <= transfer[38] != settings[38];
      end
    end
  end

  assign {trim_value, band_value, frac, nint} = settings[37:7];
  assign {trim_force, band_force, dwa_en, swap_en, dac_en, standby, enable} = settings[6:0];

  // Status hold, reference side
  logic [STATUS_BITS-1:0] status_hold;
  logic                   status_toggle;
  logic                   status_ack;
  logic                   status_ack_sync;

  mikal_sync status_ack_synchronizer (
      .clk   (ref_clk),
      .rst_n (ref_rst_n),
      .d     (status_ack),
      .q     (status_ack_sync)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      status_hold   <= '0;
      status_toggle <= 1'b0;
    end else if (status_ack_sync == status_toggle) begin
      status_hold   <= {dcount, search_count, loss_count, trim, band, cal_fail, lost, lock, state};
      status_toggle <= ~status_toggle;
    end
  end

  // Status copy, APB side
  logic [STATUS_BITS-1:0] status;
  logic                   status_toggle_sync;

  mikal_sync status_toggle_synchronizer (
      .clk   (pclk),
      .rst_n (pclk_rst_n),
      .d     (status_toggle),
      .q     (status_toggle_sync)
  );

  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      status     <= '0;
      status_ack <= 1'b0;
    end else if (status_toggle_sync != status_ack) begin
      status     <= status_hold;
      status_ack <= status_toggle_sync;
    end
  end

  // Read data
  logic [3:0]  status_state;
  logic        status_lock;
  logic        status_lost;
  logic        status_cal_fail;
  logic [4:0]  status_band;
  logic [4:0]  status_trim;
  logic [7:0]  status_loss_count;
  logic [13:0] status_search_count;
  logic [14:0] status_dcount;
  logic [31:0] status_word;
  logic [31:0] measure_word;

  assign {status_dcount, status_search_count, status_loss_count, status_trim, status_band,
          status_cal_fail, status_lost, status_lock, status_state} = status;

  assign status_word  = {status_loss_count, 3'd0, status_trim, 3'd0, status_band, 1'b0,
                         status_cal_fail, status_lost, status_lock, status_state};
  assign measure_word = {status_dcount[14], status_dcount, 2'd0, status_search_count};

  always_comb begin
    case (paddr)
      ADDR_CTRL:    prdata = {25'd0, ctrl};
      ADDR_DIV:     prdata = {11'd0, div_nint, div_frac};
      ADDR_BAND:    prdata = {27'd0, band_reg};
      ADDR_TRIM:    prdata = {27'd0, trim_reg};
      ADDR_STATUS:  prdata = status_word;
      ADDR_MEASURE: prdata = measure_word;
      default:      prdata = '0;
    endcase
  end

endmodule
