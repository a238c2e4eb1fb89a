`timescale 1ns / 1ps

// Directed bench of mikal_top: registers, start-up, standby, loss of lock,
// changes of N and the failing calibrations, around a behavioural ring and divider
module mikal_top_tb;

  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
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

  mikal_top dut (.*);

  always #12.5 pclk = ~pclk;
  always #10 ref_clk = ~ref_clk;

  localparam logic [7:0] CTRL = 8'h00, DIV = 8'h04, BAND = 8'h08, TRIM = 8'h0C;
  localparam logic [7:0] STATUS = 8'h10, MEASURE = 8'h14;
  localparam logic [31:0] RUNNING = 32'h1d;
  localparam int RUN_STATE = 5, STANDBY_STATE = 7, FAIL_STATE = 9;

  int failures = 0;

  task automatic fail(string message);
    failures++;
    $display("FAIL at %0.1f us: %s", $realtime / 1000.0, message);
  endtask

  // Ring: bands 1.65% apart, 17% a volt about 0.9 V
  real scale = 1.0;
  real gain = 0.17;
  int  broken = -1;
  real target_n = 24.0;

  function automatic real ring_frequency(int code, real vctrl);
    return scale * 1.3e9 / (1.0 + 0.0165 * code) * (1.0 + gain * (vctrl - 0.9));
  endfunction

  function automatic real tap();
    return vrsel0 ? 0.7 : (vrsel1 ? 1.1 : 0.9);
  endfunction

  // The loop follows the N that the loop path has been given
  function automatic logic lockable();
    real target;
    target = (dut.loop_nint + dut.loop_frac / 65536.0) * 50e6;
    return band != broken && ring_frequency(band, 0.4) <= target
           && target <= ring_frequency(band, 1.4);
  endfunction

  function automatic logic closed();
    return !filter_rst && !mute && !hold;
  endfunction

  // Free-running period: the tap with the filter in reset, else a rail
  function automatic real ring_period();
    real vctrl;
    if (filter_rst) vctrl = tap();
    else if (closed() && band == broken) vctrl = 0.4;
    else if (closed()) vctrl = ring_frequency(band, 0.9) < target_n * 50e6 ? 1.4 : 0.4;
    else vctrl = 0.9;
    return 1e9 / ring_frequency(band, vctrl);
  endfunction

  // Divider and retimer. In closed loop on a band that can reach the target
  // we take the loop as locked and put every divider edge on a reference edge.
  logic disturb = 1'b0;
  logic late_next = 1'b0;
  logic reset_seen = 1'b0;
  int   first_p = -1;
  int   held_p = 0;
  int   search_p_errors = 0;
  realtime last_loop_edge = 0;

  always @(posedge div_rst or posedge park) reset_seen = 1'b1;
  always @(posedge div_rst) begin
    pha = 1'b0;
    phb = 1'b0;
  end

  wire loop_or = pha | phb;
  always @(negedge loop_or) last_loop_edge = $realtime;

  task automatic pulses(real period, logic with_late);
    #(3 * period);
    if (div_rst) return;
    pha = 1'b1;
    if (with_late) fork begin #2.5 late = 1'b1; #1 late = 1'b0; end join_none
    #(period);
    if (div_rst) return;
    phb = 1'b1;
    #(2 * period);
    pha = 1'b0;
    #(period);
    phb = 1'b0;
  endtask

  initial begin
    int captured;
    real period;
    logic first;
    forever begin
      wait (!div_rst && !park);
      reset_seen = 1'b0;
      first = 1'b1;
      if (dut.state == 4'd8) held_p = dut.loop_p;
      #(2 * ring_period());
      while (!reset_seen) begin
        captured = p;
        period = ring_period();
        if (first && dut.state == 4'd8) first_p = captured;
        if (dut.state == 4'd2 && captured != 0) search_p_errors++;
        fork
          pulses(period, disturb || late_next || (closed() && !lockable()));
        join_none
        late_next = 1'b0;
        first = 1'b0;
        if (closed() && lockable()) @(posedge ref_clk);
        else #((16 + captured) * period);
      end
    end
  end

  // Standby entry must mute right after a loop clock edge
  int entry_mutes = 0;

  always @(posedge mute) begin
    if (dut.state == 4'd6) begin
      entry_mutes++;
      if (pha || phb || $realtime - last_loop_edge > 1.0)
        fail($sformatf("mute rose %0.2f ns after the loop clock edge", $realtime - last_loop_edge));
    end
  end

  // APB
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data,
                           output logic error);
    @(posedge pclk);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(negedge pclk);
    error = pslverr;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic write(input logic [7:0] address, input logic [31:0] data);
    logic error;
    apb_write(address, data, error);
    if (error) fail($sformatf("PSLVERR on write %h to %h", data, address));
    if (address == DIV) target_n = data[20:16] + data[15:0] / 65536.0;
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] data);
    @(posedge pclk);
    psel   <= 1'b1;
    pwrite <= 1'b0;
    paddr  <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(negedge pclk);
    data = prdata;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  // Wait for a state, in reference cycles
  task automatic wait_state(input int wanted, input int cycles, input string what);
    int count;
    count = 0;
    while (dut.state != 4'(wanted) && count < cycles) begin
      @(posedge ref_clk);
      count++;
    end
    if (dut.state != 4'(wanted)) fail($sformatf("%s: state %0d, not %0d", what, dut.state, wanted));
  endtask

  // STATUS trails the sequencer by about ten cycles of each clock
  task automatic wait_status_fail(output logic [31:0] status);
    int count;
    count = 0;
    do begin
      repeat (4) @(posedge ref_clk);
      read(STATUS, status);
      count++;
    end while (!status[6] && count < 10);
  endtask

  // STATUS against the expected state, lock, sticky loss and count
  task automatic check_status(input int state, input logic locked, input logic lost, input int losses,
                              input string what);
    logic [31:0] status;
    repeat (20) @(posedge ref_clk);
    read(STATUS, status);
    if (status[3:0] != 4'(state) || status[4] != locked || status[5] != lost
        || status[31:24] != 8'(losses))
      fail($sformatf("%s: STATUS %h (state %0d lock %b lost %b count %0d)", what, status,
                     status[3:0], status[4], status[5], status[31:24]));
    if (status[12:8] != band || status[20:16] != trim)
      fail($sformatf("%s: STATUS codes %0d %0d, outputs %0d %0d", what, status[12:8],
                     status[20:16], band, trim));
  endtask

  // Chosen band against the nearest at 0.9 V, trim against the gain count
  task automatic check_calibration(input string what, input real spread = 2.0);
    logic [31:0] measure;
    real target, best, chosen, wanted, nearest;
    int  dcount, code;
    real model;
    target = target_n * 50e6;
    best = 1.0;
    for (int b = 0; b < 32; b++)
      if ($abs(ring_frequency(b, 0.9) / target - 1.0) < best)
        best = $abs(ring_frequency(b, 0.9) / target - 1.0);
    chosen = $abs(ring_frequency(band, 0.9) / target - 1.0);
    if (chosen > best + 0.006)
      fail($sformatf("%s: band %0d is %0.2f%% off, the nearest %0.2f%%", what, band,
                     100 * chosen, 100 * best));
    read(MEASURE, measure);
    dcount = $signed(measure[31:16]);
    model = 2048.0 * (ring_frequency(band, 1.1) - ring_frequency(band, 0.7)) / (target_n * 50e6);
    if ($abs(dcount - model) > spread)
      fail($sformatf("%s: dcount %0d, model %0.1f", what, dcount, model));
    wanted = real'(dut.TRIM_K) * 1.0e-12 / dcount;
    code = 0;
    nearest = 1.0;
    for (int c = 0; c < 32; c++)
      if ($abs(3.5e-6 * 6.0 ** (c / 31.0) - wanted) < nearest) begin
        nearest = $abs(3.5e-6 * 6.0 ** (c / 31.0) - wanted);
        code = c;
      end
    if (trim != 5'(code)) fail($sformatf("%s: trim %0d, nearest %0d", what, trim, code));
    $display("%-26s N %6.3f  band %2d (%5.2f%% off)  count %3d  dcount %3d  trim %2d",
             what, target_n, band, 100 * (ring_frequency(band, 0.9) / target - 1.0),
             measure[13:0], dcount, trim);
  endtask

  initial begin
    logic [31:0] value;
    logic        error;
    logic [15:0] residue;
    logic [4:0]  band_held, trim_held;
    int          searched;
    realtime     start;
    realtime     exit_time;

    #50 presetn = 1'b1;
    repeat (4) @(posedge pclk);

    // Reset values
    read(CTRL, value);
    if (value != 32'h1c) fail($sformatf("CTRL reset %h", value));
    read(DIV, value);
    if (value != 32'h0018_0000) fail($sformatf("DIV reset %h", value));

    // Bad DIV writes keep the old value
    write(DIV, {11'd0, 5'd23, 16'd16384});
    for (int i = 0; i < 5; i++) begin
      logic [31:0] bad;
      bad = i == 0 ? 32'h000f_0000 : i == 1 ? 32'h0019_0000 : i == 2 ? 32'h0018_0001
          : i == 3 ? 32'h001f_ffff : 32'h0000_0000;
      apb_write(DIV, bad, error);
      if (!error) fail($sformatf("no PSLVERR for DIV %h", bad));
      read(DIV, value);
      if (value != {11'd0, 5'd23, 16'd16384}) fail($sformatf("DIV %h after bad write %h", value, bad));
    end
    apb_write(DIV, 32'h0018_0000, error);
    if (error) fail("PSLVERR for N = 24");
    write(DIV, {11'd0, 5'd23, 16'd16384});
    repeat (10) @(posedge ref_clk);
    if (dut.nint != 5'd23 || dut.frac != 16'd16384) fail("DIV did not cross");
    if (dut.state != 4'd0 || bias_en || !park || !div_rst || !mute) fail("not off after reset");

    // Cold start at 23.25
    start = $realtime;
    write(CTRL, RUNNING);
    wait_state(RUN_STATE, 8000, "cold start");
    $display("cold start %0.1f us", ($realtime - start) / 1000.0);
    if (!oe || mute || filter_rst || hold || lp || park || div_rst || !bias_en)
      fail("controls in lock");
    if (search_p_errors != 0) fail($sformatf("%0d searching edges with p not 0", search_p_errors));
    check_status(RUN_STATE, 1'b1, 1'b0, 0, "first lock");
    check_calibration("cold start");

    // Standby, with a late first cycle after the exit
    repeat (100) @(posedge ref_clk);
    band_held = band;
    trim_held = trim;
    write(CTRL, RUNNING | 32'h2);
    wait_state(STANDBY_STATE, 100, "standby entry");
    repeat (10) @(posedge ref_clk);
    if (entry_mutes != 1) fail($sformatf("%0d mutes at entry", entry_mutes));
    if (!park || !lp || !hold || !mute || !div_rst || oe || filter_rst || !bias_en)
      fail("controls in standby");
    residue = dut.loop.residue;
    repeat (200) @(posedge ref_clk);
    if (dut.loop.residue != residue || band != band_held || trim != trim_held)
      fail("state not kept in standby");
    check_status(STANDBY_STATE, 1'b0, 1'b0, 0, "standby");
    late_next = 1'b1;
    exit_time = $realtime;
    write(CTRL, RUNNING);
    wait (!div_rst);
    late_next = 1'b1;
    wait_state(RUN_STATE, 2000, "standby exit");
    if (first_p != (held_p > 4 ? held_p - 4 : 0))
      fail($sformatf("first p after exit %0d, held %0d", first_p, held_p));
    $display("standby exit               p held %0d, first cycle %0d, relock %0.2f us", held_p,
             first_p, ($realtime - exit_time) / 1000.0);
    check_status(RUN_STATE, 1'b1, 1'b0, 0, "after exit");

    // Short loss of lock
    disturb = 1'b1;
    repeat (100) @(posedge ref_clk);
    disturb = 1'b0;
    repeat (200) @(posedge ref_clk);
    check_status(RUN_STATE, 1'b1, 1'b1, 1, "short loss");
    write(STATUS, 32'h20);
    check_status(RUN_STATE, 1'b1, 1'b0, 0, "cleared");

    // Lasting loss reruns the calibration
    disturb = 1'b1;
    wait_state(2, 2200, "lasting loss");
    disturb = 1'b0;
    wait_state(RUN_STATE, 8000, "relock after loss");
    check_status(RUN_STATE, 1'b1, 1'b1, 1, "after lasting loss");
    write(STATUS, 32'h20);

    // New N while running
    write(DIV, {11'd0, 5'd17, 16'd32768});
    wait_state(2, 20, "DIV change");
    wait_state(RUN_STATE, 8000, "relock at 17.5");
    check_calibration("N changed");

    // New N in standby, taken at the exit
    write(CTRL, RUNNING | 32'h2);
    wait_state(STANDBY_STATE, 100, "standby entry");
    write(DIV, {11'd0, 5'd20, 16'd0});
    repeat (50) @(posedge ref_clk);
    if (dut.state != 4'(STANDBY_STATE)) fail("DIV change left standby");
    write(CTRL, RUNNING);
    wait_state(2, 200, "search after exit");
    wait_state(RUN_STATE, 8000, "relock at 20");
    check_calibration("N changed in standby");
    check_status(RUN_STATE, 1'b1, 1'b0, 0, "after standby with new N");

    // No lock on the chosen band: one retry on the faster neighbour
    searched = band;
    broken = band;
    write(DIV, {11'd0, 5'd20, 16'd1000});
    wait_state(2, 20, "DIV change");
    wait_state(RUN_STATE, 12000, "retry");
    if (band != 5'(searched - 1)) fail($sformatf("retry band %0d after %0d", band, searched));
    $display("retry                      band %2d after %2d", band, searched);
    broken = -1;

    // Targets beyond the end bands at 0.9 V but within the ring's reach, band 0
    // inside the 1.1 V tap and band 31 beyond the 0.7 V tap
    scale = 0.97 * 1.2 / 1.3;
    write(DIV, {11'd0, 5'd24, 16'd0});
    wait_state(2, 20, "DIV change");
    wait_state(RUN_STATE, 8000, "band 0 beyond 0.9 V");
    if (band != 5'd0) fail($sformatf("band %0d beyond band 0 at 0.9 V", band));
    check_calibration("beyond band 0");
    check_status(RUN_STATE, 1'b1, 1'b1, 2, "beyond band 0");
    scale = 1.06 * 0.8 * 1.5115 / 1.3;
    write(DIV, {11'd0, 5'd16, 16'd0});
    wait_state(2, 20, "DIV change");
    wait_state(RUN_STATE, 8000, "band 31 beyond 0.9 V");
    if (band != 5'd31) fail($sformatf("band %0d beyond band 31 at 0.9 V", band));
    // Three 1024-cycle counts and their curvature carried 1.75 steps out, so
    // the gain count is good to about 6% (9 of 148) here
    check_calibration("beyond band 31", 9.0);
    check_status(RUN_STATE, 1'b1, 1'b1, 2, "beyond band 31");

    // Band 0 needs 1.41 V. The screen lets it through on its coarse counts and
    // the walk refuses it.
    scale = 0.92 * 1.2 / 1.3;
    write(DIV, {11'd0, 5'd24, 16'd0});
    wait_state(3, 8000, "trim on band 0 out of reach");
    wait_state(FAIL_STATE, 8000, "band 0 out of reach");
    wait_status_fail(value);
    if (!value[6] || band != 5'd0 || value[12:8] != 5'd0 || !park || !mute)
      fail($sformatf("band 0 out of reach: CAL_FAIL status %h", value));
    $display("%-26s band %2d", "out of reach at the trim", band);

    // A ring that cannot reach the target
    scale = 0.6;
    write(DIV, {11'd0, 5'd23, 16'd16384});
    wait_state(2, 20, "DIV change");
    wait_state(FAIL_STATE, 2000, "shifted ring");
    if (dut.sequencer.end_trim) fail("shifted ring: passed the end-band screen");
    wait_status_fail(value);
    if (!value[6] || band != 5'd0 || value[12:8] != 5'd0 || !park || !mute)
      fail($sformatf("CAL_FAIL status %h", value));
    scale = 1.0;

    // A ring without gain saturates the trim
    gain = 0.01;
    write(DIV, {11'd0, 5'd23, 16'd0});
    wait_state(2, 20, "DIV change");
    wait_state(FAIL_STATE, 8000, "no gain");
    wait_status_fail(value);
    if (!value[6] || trim != 5'd31) fail($sformatf("trim saturation status %h", value));
    gain = 0.17;

    // Disable
    write(CTRL, 32'h1c);
    repeat (10) @(posedge ref_clk);
    if (dut.state != 4'd0 || bias_en || !park || !div_rst || !mute || oe) fail("controls when off");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #3ms;
    $display("bench timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
