`timescale 1ns / 1ps

// Self-checking testbench for the loop path
module mikal_loop_tb;

  localparam realtime RingPeriod = 0.86;
  localparam int Latency = 3;
  localparam int MaxEdges = 8200;
  localparam int Unit = 4096;

  // Ring
  logic ring = 1'b0;

  always #(RingPeriod / 2) ring = ~ring;

  // Device under test
  logic        rst_n;
  logic [4:0]  nint = 5'd23;
  logic [15:0] frac = '0;
  logic        dac_en = 1'b0;
  logic        swap_en = 1'b0;
  logic        dwa_en = 1'b0;
  logic        pha;
  logic        phb;
  logic [3:0]  p;
  logic        swap;
  logic [15:0] sel;

  mikal_loop dut (
      .pha     (pha),
      .phb     (phb),
      .rst_n   (rst_n),
      .nint    (nint),
      .frac    (frac),
      .dac_en  (dac_en),
      .swap_en (swap_en),
      .dwa_en  (dwa_en),
      .p       (p),
      .swap    (swap),
      .sel     (sel)
  );

  // Run state
  bit      tracking = 1'b0;
  int      edge_index = -1;
  int      loop_clocks = 0;
  longint  ring_ticks = 0;
  longint  edge_tick[MaxEdges];
  int      late_units[MaxEdges];
  bit      swap_seen[MaxEdges];
  bit      swap_enabled[MaxEdges];
  int      unit_uses[16];
  int      dwa_pointer = 0;
  int      model_residue = 0;
  realtime last_output_change = 0.0;
  longint  residual[MaxEdges];

  // Failure bookkeeping, one line for each check that fails in a case
  int      failures = 0;
  string   case_name = "reset";
  string   check_names[$];
  int      check_counts[$];
  string   check_first[$];

  function automatic void flag(string check, string detail);
    for (int i = 0; i < check_names.size(); i++) begin
      if (check_names[i] == check) begin
        check_counts[i]++;
        return;
      end
    end
    check_names.push_back(check);
    check_counts.push_back(1);
    check_first.push_back(detail);
  endfunction

  function automatic void close_checks();
    for (int i = 0; i < check_names.size(); i++) begin
      $display("FAIL %s: %s, %0d times, first: %s", case_name, check_names[i], check_counts[i],
               check_first[i]);
      failures++;
    end
    check_names.delete();
    check_counts.delete();
    check_first.delete();
  endfunction

  // Icarus 13 gets $isunknown of a concatenation wrong, so we reduce instead
  function automatic bit unknown(logic [20:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic [15:0] thermometer(int count);
    logic [15:0] mask = '0;
    for (int i = 0; i < count; i++) mask[i] = 1'b1;
    return mask;
  endfunction

  function automatic logic [15:0] rotate(logic [15:0] mask, int shift);
    logic [15:0] result;
    for (int i = 0; i < 16; i++) result[(i + shift) % 16] = mask[i];
    return result;
  endfunction

  // Divider and retimer models
  int         remaining = 1;
  int         high_left = 0;
  int         modulus;
  logic       div = 1'b0;
  logic [Latency:0] delay_line = '0;
  logic       e0;
  logic       e1;

  assign e0  = delay_line[Latency-1];
  assign e1  = delay_line[Latency];
  assign pha = swap ? e1 : e0;
  assign phb = swap ? e0 : e1;

  always @(posedge ring) begin
    ring_ticks++;

    if (high_left > 0) begin
      high_left--;
      if (high_left == 0) div <= 1'b0;
    end

    // The divider takes p at its own rising edge, and p sets that cycle.
    // The output stays high for two to four ring periods.
    if (remaining == 1) begin
      modulus = 16 + int'(p);
      remaining = modulus;
      high_left = 2 + (edge_index + 3) % 3;
      div <= 1'b1;
      if (tracking) divider_edge();
    end else begin
      remaining--;
    end

    // e0 rises here, which is when the detectors compare
    if (tracking && delay_line[Latency-2] && !delay_line[Latency-1]) comparison();

    delay_line <= {delay_line[Latency-1:0], div};
  end

  // Checks at each divider edge
  function automatic void divider_edge();
    int expected;
    edge_index++;
    if (edge_index >= MaxEdges) begin
      flag("edge store", "run longer than the store");
      return;
    end
    edge_tick[edge_index] = ring_ticks;

    if (unknown({p, swap, sel}))
      flag("unknown output", $sformatf("edge %0d", edge_index));

    if ($realtime - last_output_change < 1.0)
      flag("output setup", $sformatf("edge %0d, outputs changed %0.3f ns before it", edge_index,
                                     $realtime - last_output_change));

    if (loop_clocks != edge_index)
      flag("loop clocks per edge", $sformatf("edge %0d after %0d loop clocks", edge_index,
                                             loop_clocks));

    // One accumulator step per edge, from a zero accumulator at reset
    expected = int'(nint) - 16;
    if (edge_index > 0) begin
      model_residue += int'(frac);
      if (model_residue >= 65536) begin
        model_residue -= 65536;
        expected++;
      end
    end
    if (int'(p) != expected)
      flag("accumulator step", $sformatf("edge %0d, p = %0d, expected %0d", edge_index, p,
                                         expected));
  endfunction

  // Checks at each comparison
  function automatic void comparison();
    logic [15:0] mask;
    int count;
    mask  = sel ^ {16{swap}};
    count = $countones(mask);
    late_units[edge_index] = count;

    if (!dac_en && count != 0)
      flag("late units with the DAC off", $sformatf("edge %0d, %0d units", edge_index, count));

    if (dwa_en) begin
      if (mask != rotate(thermometer(count), dwa_pointer))
        flag("DWA rotation", $sformatf("edge %0d, mask %h, pointer %0d", edge_index, mask,
                                       dwa_pointer));
      dwa_pointer = (dwa_pointer + count) % 16;
    end else if (mask != thermometer(count)) begin
      flag("thermometer", $sformatf("edge %0d, mask %h", edge_index, mask));
    end

    for (int i = 0; i < 16; i++) unit_uses[i] += int'(mask[i]);
  endfunction

  // Checks at each loop clock
  logic loop_pulse;

  assign loop_pulse = pha | phb;

  int clock_index;
  bit clock_enabled;

  always @(negedge loop_pulse) begin
    if (tracking && rst_n) begin
      clock_index = loop_clocks;
      clock_enabled = swap_en;
      loop_clocks++;
      #(RingPeriod / 8);
      if (clock_index < MaxEdges) begin
        swap_seen[clock_index] = swap;
        swap_enabled[clock_index] = clock_enabled;
        if (!clock_enabled && swap)
          flag("swap while disabled", $sformatf("loop clock %0d", clock_index));
        if (clock_enabled && clock_index >= 25 && swap_enabled[clock_index-3] &&
            swap_enabled[clock_index-25] &&
            swap != (swap_seen[clock_index-3] ^ swap_seen[clock_index-25]))
          flag("swap sequence", $sformatf("loop clock %0d", clock_index));
      end
    end
  end

  // Outputs move only while both pulses are low
  always @(p or swap or sel) begin
    if (rst_n && (pha || phb))
      flag("output change during a pulse", $sformatf("%0.3f ns", $realtime));
    if (rst_n) last_output_change = $realtime;
  end

  // One case: reset, run a number of divider edges, then judge the run
  task automatic run_case(string name, int n, int f, bit dac, bit dwa, bit swp, int edges,
                          int swap_off_at = -1, int swap_on_at = -1);
    longint base;
    longint error;
    longint fit_low;
    longint fit_high;
    real    mean;
    real    center;
    real    running;
    real    worst_sum;
    longint length;
    longint target;
    int     lowest;
    int     highest;
    int     ones;
    int     enabled_clocks;

    case_name = name;
    @(negedge loop_pulse);
    #(RingPeriod);
    rst_n = 1'b0;
    tracking = 1'b0;
    nint = 5'(n);
    frac = 16'(f);
    dac_en = dac;
    dwa_en = dwa;
    swap_en = swp;
    repeat (3) @(posedge div);

    // Release while both pulses are low, so the next divider edge is edge 0
    @(negedge loop_pulse);
    #(RingPeriod);
    if (unknown({p, swap, sel})) flag("unknown output in reset", "");
    if (int'(p) != n - 16) flag("p in reset", $sformatf("p = %0d", p));
    edge_index = -1;
    loop_clocks = 0;
    dwa_pointer = 0;
    model_residue = 0;
    foreach (unit_uses[i]) unit_uses[i] = 0;
    tracking = 1'b1;
    rst_n = 1'b1;

    while (edge_index < edges + 1) begin
      @(posedge e0);
      if (edge_index == swap_off_at) swap_en = 1'b0;
      if (edge_index == swap_on_at) swap_en = 1'b1;
    end
    tracking = 1'b0;

    // Average modulus over edges 1 to edges + 1
    length = edge_tick[edges + 1] - edge_tick[1];
    target = longint'(edges) * (65536 * longint'(n) + longint'(f));
    if (target % 65536 == 0) begin
      if (length * 65536 != target)
        flag("average N", $sformatf("%0d ring periods against %0d", length, target / 65536));
    end else if (length * 65536 - target >= 65536 || target - length * 65536 >= 65536) begin
      flag("average N", $sformatf("%0d ring periods against %0.3f", length, real'(target) / 65536.0));
    end

    // Late units against 16 times the edge's lead on the ideal grid, both in
    // 1/4096 of a unit. Edge 0 carries the reset selects and no residue.
    base = edge_tick[0];
    mean = 0.0;
    for (int k = 1; k <= edges; k++) begin
      error = longint'(k) * (65536 * longint'(n) + longint'(f)) - 65536 * (edge_tick[k] - base);
      residual[k] = longint'(Unit) * late_units[k] - error;
      if (k == 1 || residual[k] < fit_low) fit_low = residual[k];
      if (k == 1 || residual[k] > fit_high) fit_high = residual[k];
      mean += real'(residual[k]) / edges;
    end

    // The requantizer may leave each edge up to one unit off the constant,
    // and its running sum stays within two units
    center = real'(fit_low + fit_high) / 2.0;
    running = 0.0;
    worst_sum = 0.0;
    for (int k = 1; k <= edges && dac; k++) begin
      running += real'(residual[k]) - mean;
      if (magnitude(running) > worst_sum) worst_sum = magnitude(running);
      if (magnitude(real'(residual[k]) - center) >= Unit)
        flag("residue alignment", $sformatf("edge %0d, %0d late units, %0.2f units from the constant",
                                            k, late_units[k], (real'(residual[k]) - center) / Unit));
      if (f % Unit == 0 && residual[k] != residual[1])
        flag("residue exact", $sformatf("edge %0d, %0d late units", k, late_units[k]));
    end
    if (worst_sum >= 2 * Unit)
      flag("residue noise shaping", $sformatf("running sum %0.2f units", worst_sum / Unit));

    // An LFSR stuck at one value still obeys its recurrence, so count the ones
    ones = 0;
    enabled_clocks = 0;
    for (int j = 0; j < loop_clocks && j < MaxEdges; j++) begin
      if (swap_enabled[j]) begin
        enabled_clocks++;
        ones += int'(swap_seen[j]);
      end
    end
    if (enabled_clocks > 0 && (ones * 20 < enabled_clocks * 9 || ones * 20 > enabled_clocks * 11))
      flag("swap balance", $sformatf("%0d ones in %0d loop clocks", ones, enabled_clocks));

    // Each unit equally often under DWA
    lowest = unit_uses[0];
    highest = unit_uses[0];
    foreach (unit_uses[i]) begin
      if (unit_uses[i] < lowest) lowest = unit_uses[i];
      if (unit_uses[i] > highest) highest = unit_uses[i];
    end
    if (dwa && dac && highest - lowest > 1)
      flag("DWA spread", $sformatf("uses from %0d to %0d", lowest, highest));

    if (dac)
      $display("case %s: %0d edges, average N %0.6f, late units 16 e %0.3f, spread %0.3f, running sum %0.3f, unit uses %0d to %0d",
               name, edges, real'(length) / edges, center / Unit, real'(fit_high - fit_low) / Unit,
               worst_sum / Unit, lowest, highest);
    else
      $display("case %s: %0d edges, average N %0.6f, unit uses %0d to %0d", name, edges,
               real'(length) / edges, lowest, highest);
    close_checks();
  endtask

  // Swap pattern from reset with the default seed
  task automatic check_swap_start(int count);
    for (int j = 0; j < count; j++) begin
      if (swap_seen[j] != ((j % 2) == 0)) begin
        flag("swap start", $sformatf("loop clock %0d gave %0d", j, swap_seen[j]));
        break;
      end
    end
  endtask

  initial begin
    rst_n = 1'b1;
    #(RingPeriod / 8);
    rst_n = 1'b0;
    #(RingPeriod / 8);
    if (unknown({p, swap, sel})) begin
      $display("FAIL reset: unknown output in reset");
      failures++;
    end

    run_case("N=23.25 swap toggled", 23, 16384, 1, 1, 1, 4096, 2000, 3000);
    case_name = "N=23.25 swap toggled";
    check_swap_start(20);
    close_checks();

    run_case("N=16.3 DWA", 16, 19661, 1, 1, 1, 4096);
    run_case("N=16.3 thermometer", 16, 19661, 1, 0, 1, 4096);
    run_case("N=23.25 DAC off", 23, 16384, 0, 1, 1, 1024);
    run_case("N=23.99998", 23, 65535, 1, 1, 0, 1024);
    run_case("N=24", 24, 0, 1, 1, 1, 256);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
