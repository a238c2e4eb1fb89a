`timescale 1ns / 1ps

// Reset test of mikal_top: no unknown output in reset, after it, or in a short run
module mikal_top_reset_tb;

  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        ref_clk = 1'b0;
  logic        pha = 1'b0;
  logic        phb = 1'b0;
  logic        late = 1'b0;
  logic [3:0]  p;
  logic        swap;
  logic [15:0] sel;
  logic [4:0]  band;
  logic [4:0]  trim;
  logic        bias_en;
  logic        vrsel0;
  logic        vrsel1;
  logic        mute;
  logic        div_rst;
  logic        filter_rst;
  logic        hold;
  logic        lp;
  logic        park;
  logic        oe;

  mikal_top #(
      .BIAS_CYCLES (20)
  ) dut (.*);

  always #12.5 pclk = ~pclk;
  always #10 ref_clk = ~ref_clk;

  // Ring and divider stand-in: retimed pulses one reference period apart
  always @(posedge ref_clk) begin
    if (!div_rst && !park) begin
      #3 pha = 1'b1;
      #1 phb = 1'b1;
      #2 pha = 1'b0;
      #1 phb = 1'b0;
    end
  end

  // Unknown outputs
  int failures = 0;
  int checks = 0;

  function automatic logic unknown(logic [127:0] value);
    return ^value === 1'bx;
  endfunction

  task automatic check(string when);
    logic [127:0] outputs;
    outputs = {prdata, pready, pslverr, p, swap, sel, band, trim, bias_en, vrsel0, vrsel1,
               mute, div_rst, filter_rst, hold, lp, park, oe};
    checks++;
    if (unknown(outputs)) begin
      failures++;
      if (failures <= 10)
        $display("unknown output %s at %0.1f ns: prdata %h p %b sel %h band %b trim %b controls %b",
                 when, $realtime, prdata, p, sel, band, trim,
                 {pready, pslverr, swap, bias_en, vrsel0, vrsel1, mute, div_rst, filter_rst, hold,
                  lp, park, oe});
    end
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  // Reset is applied by a real falling edge before the first clock edge, so
  // that a flop left out of the reset stays unknown instead of taking a branch
  // on an unknown reset.
  initial begin
    #1 presetn = 1'b0;

    // In reset
    #4;
    repeat (10) begin
      @(negedge ref_clk);
      check("in reset");
    end

    // After reset
    presetn = 1'b1;
    repeat (20) begin
      @(negedge ref_clk);
      check("after reset");
    end

    // Start-up with the stand-in, every register read along the way
    apb_write(8'h04, {11'd0, 5'd23, 16'd16384});
    apb_write(8'h00, 32'h0000_001d);
    for (int cycle = 0; cycle < 400; cycle++) begin
      @(negedge ref_clk);
      paddr <= 8'(4 * (cycle % 6));
      check("in the run");
    end

    $display("checks = %0d, state = %0d, band = %0d, div_rst = %b", checks, dut.state, band,
             div_rst);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
