`timescale 1ns/1ps
module rx_sync_tb;
  parameter real PERIOD_PPM = 0.0;
  parameter real BLANK_CODES = 6.0;

  localparam int STEP_UP = 2;
  localparam int STEP_DOWN = 4;
  localparam int FLUSH = 3;
  localparam int LATENCY = 3;
  localparam real PERIOD = 10.0;
  localparam real RESOLUTION = 0.01;
  localparam int CYCLE_STEPS = 1000;
  localparam int HALF_STEPS = 500;
  localparam int RUNT_STEPS = 200;
  localparam int HISTORY = 4096;
  localparam int MAX_SLOTS = 1024;
  localparam int MAX_CYCLES = 1200;
  localparam int LOCK_LIMIT = 64;
  localparam int IDLE = 4;
  localparam int PREAMBLE = 64;
  localparam int PRBS_PERIOD = 31;
  localparam int TOP_CODE = 63;

  logic clk = 1'b0, rstn, clks = 1'b0, dout = 1'b0;
  logic [5:0] ph;
  logic lock, rxd;

  rx_sync #(.STEP_UP(STEP_UP), .STEP_DOWN(STEP_DOWN), .FLUSH(FLUSH)) dut (
    .CLK(clk), .RSTN(rstn), .DOUT(dout), .CLKS(clks), .PH(ph), .LOCK(lock), .RXD(rxd)
  );

  // case settings
  real u = 0.25, d0 = 1.0, offset = 5.0, width = 2.0, skew = 0.0, noise = 0.0, slot_time = PERIOD;
  int seed = 1, miss_code = -1, ref_slot = 0, pattern_length = 0;
  bit miss_done = 1'b0, active = 1'b0;
  bit tx [0:MAX_SLOTS-1];
  bit is_data [0:MAX_SLOTS-1];
  logic [4:0] prbs;

  // what the receiver should deliver, per CLK cycle of the case
  bit expected_valid [0:MAX_CYCLES-1];
  bit expected_bit [0:MAX_CYCLES-1];
  bit decided_bit [0:MAX_CYCLES-1];
  bit expected_data [0:MAX_CYCLES-1];

  // findings of the running case
  int step_errors, off_edge_changes, extra_edges, missing_edges, runts;
  int bit_errors, decision_mismatches, missing_bits, data_bits, moved_after_lock;
  int lock_rises, lock_edge, lock_code, window_failures;
  real window_low, window_high;
  bit lock_previous;

  // summary
  int failures = 0, cases = 0, worst_lock_slots = 0;

  // delay line: CLK history at 10 ps, the tap picked by the current code, output blanked after each fall
  int step = 0, case_step = 0;
  bit history [0:HISTORY-1];
  int delay_steps, blank_left = 0, rise_step = 0, fall_step = 0, last_source = 0, rises_since_release = 0;
  bit raw, clks_next, edges_checked = 1'b0;

  initial for (int i = 0; i < HISTORY; i++) history[i] = 1'b0;

  always begin
    #(RESOLUTION);
    step = step + 1;

    // edges are checked from the first sweep decision on, except in reset and between cases
    if (rstn !== 1'b1 || !active) begin
      edges_checked = 1'b0;
      rises_since_release = 0;
    end else if (rises_since_release > 2 + FLUSH) begin
      edges_checked = 1'b1;
    end

    history[step & (HISTORY - 1)] = (step % CYCLE_STEPS) < HALF_STEPS;
    delay_steps = $rtoi((d0 + ph * u) / RESOLUTION + 0.5);
    raw = history[(step - delay_steps) & (HISTORY - 1)];

    if (blank_left > 0) begin
      blank_left = blank_left - 1;
      clks_next = 1'b0;
    end else begin
      clks_next = raw;
    end

    if (clks && !clks_next) begin
      blank_left = $rtoi(BLANK_CODES * u / RESOLUTION + 0.5);
      if (edges_checked && step - rise_step < RUNT_STEPS) runts = runts + 1;
      fall_step = step;
    end

    if (!clks && clks_next) begin
      if (edges_checked) begin
        if (step - fall_step < RUNT_STEPS) runts = runts + 1;
        if ((step - delay_steps) / CYCLE_STEPS <= last_source) extra_edges = extra_edges + 1;
        else if ((step - delay_steps) / CYCLE_STEPS > last_source + 1) missing_edges = missing_edges + 1;
      end
      last_source = (step - delay_steps) / CYCLE_STEPS;
      rise_step = step;
      if (rstn === 1'b1) rises_since_release = rises_since_release + 1;
    end

    clk = (step % CYCLE_STEPS) < HALF_STEPS;
    clks = clks_next;
  end

  // comparator
  always @(posedge clks) begin
    real t, distance;
    int slot, cycle;
    bit pulse, decision, data_slot;

    t = (step - case_step) * RESOLUTION;
    slot = $rtoi($floor((t - offset) / slot_time + 0.5));
    distance = t - (slot * slot_time + offset);
    pulse = slot >= 0 && slot < pattern_length && tx[slot];
    data_slot = slot >= 0 && slot < pattern_length && is_data[slot];
    decision = pulse && distance >= -width / 2.0 + skew && distance <= width / 2.0 + skew;
    if (noise > 0.0 && $dist_uniform(seed, 0, 999999) < $rtoi(noise * 1.0e6)) decision = !decision;
    if (miss_code >= 0 && !miss_done && rstn === 1'b1 && ph == miss_code) begin
      decision = 1'b0;
      miss_done = 1'b1;
    end
    dout <= #0.8 decision;

    cycle = (step - case_step) / CYCLE_STEPS;
    if (active && step >= case_step && cycle < MAX_CYCLES) begin
      expected_valid[cycle] = 1'b1;
      expected_bit[cycle] = pulse;
      decided_bit[cycle] = decision;
      expected_data[cycle] = data_slot;
    end
  end

  // code changes
  logic [5:0] previous_ph = '0;

  always @(ph) begin
    if (active && rstn === 1'b1) begin
      if (int'(ph) - int'(previous_ph) > STEP_UP || int'(previous_ph) - int'(ph) > STEP_DOWN)
        step_errors = step_errors + 1;
      if (step != fall_step) off_edge_changes = off_edge_changes + 1;
    end
    previous_ph = ph;
  end

  // outputs, read 1 ns after each CLK rise
  always @(posedge clk) begin
    int edge_index, n;

    if (active) begin
      edge_index = (step - case_step) / CYCLE_STEPS;
      #1;
      if (lock === 1'b1 && !lock_previous) begin
        lock_rises = lock_rises + 1;
        lock_edge = edge_index;
        lock_code = ph;
        check_window(ph, edge_index);
      end

      if (lock === 1'b1) begin
        if (ph != lock_code) moved_after_lock = moved_after_lock + 1;
        n = edge_index - LATENCY;
        if (n < 0 || !expected_valid[n]) begin
          missing_bits = missing_bits + 1;
        end else begin
          if (rxd !== expected_bit[n]) bit_errors = bit_errors + 1;
          if (rxd !== decided_bit[n]) decision_mismatches = decision_mismatches + 1;
          if (expected_data[n]) data_bits = data_bits + 1;
        end
      end
      lock_previous = lock === 1'b1;
    end
  end

  // the window of good codes around a code, clipped to the range, with the pulse phase of that time
  task automatic check_window(input int code, input int slot_now);
    real centre, margin;
    int k;

    centre = offset + skew + slot_now * (slot_time - PERIOD);
    k = $rtoi($floor((d0 + code * u - centre) / PERIOD + 0.5));
    window_low = (centre + k * PERIOD - width / 2.0 - d0) / u;
    window_high = (centre + k * PERIOD + width / 2.0 - d0) / u;
    if (window_low < 0.0) window_low = 0.0;
    if (window_high > TOP_CODE) window_high = TOP_CODE;
    margin = (window_high - window_low) / 4.0;
    if (code < window_low + margin || code > window_high - margin) window_failures = window_failures + 1;
  endtask

  // pattern
  task automatic add_bits(input int count, input bit value);
    for (int i = 0; i < count && pattern_length < MAX_SLOTS; i++) begin
      tx[pattern_length] = value;
      is_data[pattern_length] = 1'b0;
      pattern_length = pattern_length + 1;
    end
  endtask

  // x^5 + x^3 + 1
  task automatic add_prbs(input int count);
    for (int i = 0; i < count && pattern_length < MAX_SLOTS; i++) begin
      tx[pattern_length] = prbs[4];
      is_data[pattern_length] = 1'b1;
      prbs = {prbs[3:0], prbs[4] ^ prbs[2]};
      pattern_length = pattern_length + 1;
    end
  endtask

  task automatic add_reason(inout string reasons, input string reason);
    if (reasons == "") reasons = reason;
    else reasons = {reasons, "; ", reason};
  endtask

  // kind: "standard", "early_end" (a short preamble, silence, then the full one),
  // "reset" (RSTN low for 3 slots during the sweep, then a new preamble)
  task automatic run_case(
    input string name,
    input real line_unit = 0.25,
    input real line_offset = 1.0,
    input real pulse_offset = 5.0,
    input real window = 2.0,
    input real window_skew = 0.0,
    input real flip = 0.0,
    input int noise_seed = 1,
    input int miss = -1,
    input real ppm = PERIOD_PPM,
    input string kind = "standard",
    input int idle = IDLE,
    input int periods = 4,
    input int bits_needed = 2 * PRBS_PERIOD
  );
    string reasons;
    int lock_slots, reset_slot, release_slot;

    rstn = 1'b0;
    active = 1'b0;
    u = line_unit;
    d0 = line_offset;
    offset = pulse_offset;
    width = window;
    skew = window_skew;
    noise = flip;
    seed = noise_seed;
    miss_code = miss;
    miss_done = 1'b0;
    slot_time = PERIOD * (1.0 + ppm * 1.0e-6);

    pattern_length = 0;
    prbs = 5'b11111;
    reset_slot = 10;
    release_slot = 13;
    if (kind == "early_end") begin
      add_bits(idle, 1'b0);
      add_bits(12, 1'b1);
      add_bits(100, 1'b0);
    end else if (kind == "reset") begin
      add_bits(idle, 1'b0);
      add_bits(release_slot - idle, 1'b1);
      add_bits(IDLE, 1'b0);
    end else begin
      add_bits(idle, 1'b0);
    end
    ref_slot = pattern_length;
    add_bits(PREAMBLE, 1'b1);
    add_prbs(periods * PRBS_PERIOD);

    for (int i = 0; i < MAX_CYCLES; i++) expected_valid[i] = 1'b0;
    step_errors = 0;
    off_edge_changes = 0;
    extra_edges = 0;
    missing_edges = 0;
    runts = 0;
    bit_errors = 0;
    decision_mismatches = 0;
    missing_bits = 0;
    data_bits = 0;
    moved_after_lock = 0;
    lock_rises = 0;
    lock_edge = -1;
    lock_code = -1;
    window_failures = 0;
    window_low = 0.0;
    window_high = 0.0;
    lock_previous = 1'b0;

    // settle the line in reset, then start on a CLK rise
    #50;
    @(posedge clk);
    case_step = step;
    active = 1'b1;
    #2.5 rstn = 1'b1;
    if (kind == "reset") begin
      #(reset_slot * PERIOD - 2.5) rstn = 1'b0;
      #((release_slot - reset_slot) * PERIOD) rstn = 1'b1;
      #((pattern_length - release_slot) * slot_time + 60.0);
    end else begin
      #(pattern_length * slot_time + 60.0);
    end
    active = 1'b0;
    rstn = 1'b0;

    // verdict
    reasons = "";
    lock_slots = 0;
    if (lock_rises == 0) begin
      add_reason(reasons, "no LOCK");
    end else begin
      lock_slots = $rtoi($ceil((lock_edge * PERIOD - ref_slot * slot_time) / slot_time));
      if (lock_slots < 0) lock_slots = 0;
      if (lock_slots > LOCK_LIMIT) add_reason(reasons, $sformatf("LOCK after %0d slots", lock_slots));
      if (window_failures > 0)
        add_reason(reasons, $sformatf("code %0d outside the middle half of the window %.2f to %.2f", lock_code, window_low, window_high));
      if (data_bits < bits_needed) add_reason(reasons, $sformatf("%0d data bits after LOCK, %0d needed", data_bits, bits_needed));
      if (bit_errors > 0)
        add_reason(reasons, $sformatf("%0d bit errors against the transmitted bits, %0d against the comparator's decisions", bit_errors, decision_mismatches));
      if (missing_bits > 0) add_reason(reasons, $sformatf("%0d cycles without a CLKS edge after LOCK", missing_bits));
      if (moved_after_lock > 0) add_reason(reasons, "PH moved after LOCK");
    end
    if (step_errors > 0) add_reason(reasons, $sformatf("%0d code steps beyond the limits", step_errors));
    if (off_edge_changes > 0) add_reason(reasons, $sformatf("%0d code changes away from a CLKS fall", off_edge_changes));
    if (extra_edges > 0 || missing_edges > 0) add_reason(reasons, $sformatf("%0d extra and %0d missing CLKS edges", extra_edges, missing_edges));
    if (runts > 0) add_reason(reasons, $sformatf("%0d CLKS pulses shorter than 2 ns", runts));

    $display("  %s: u %.2f ns, D0 %.1f ns, offset %.1f ns, W %.1f ns, locks %0d, lock_slots %0d, code %0d, window %.2f to %.2f, data bits %0d, bit errors %0d",
             name, u, d0, offset, width, lock_rises, lock_slots, lock_code, window_low, window_high, data_bits, bit_errors);
    cases = cases + 1;
    if (reasons == "") begin
      $display("case %s: PASS", name);
    end else begin
      failures = failures + 1;
      $display("case %s: FAIL %s", name, reasons);
    end
    if (lock_rises > 0 && lock_slots > worst_lock_slots) worst_lock_slots = lock_slots;
  endtask

  initial begin
    rstn = 1'b0;
    if (dut.LATENCY != LATENCY) $fatal(1, "latency of the design %0d, bench %0d", dut.LATENCY, LATENCY);

    run_case("nominal");

    run_case("low_end_fast", .line_unit(0.16), .pulse_offset(1.5));
    run_case("low_end_slow", .line_unit(0.35), .pulse_offset(1.5));
    run_case("high_end_fast", .line_unit(0.16), .pulse_offset(9.9));
    run_case("high_end_fast_truncated", .line_unit(0.16), .pulse_offset(0.2));

    run_case("narrow", .window(1.0));
    run_case("narrow_slow", .line_unit(0.35), .window(0.8));
    run_case("narrow_slow_4p0", .line_unit(0.35), .window(0.8), .pulse_offset(4.0));
    run_case("wide", .window(3.0));

    run_case("slow_0p7", .line_unit(0.35), .line_offset(1.5), .pulse_offset(0.7));
    run_case("slow_3p2", .line_unit(0.35), .line_offset(1.5), .pulse_offset(3.2));
    run_case("slow_5p9", .line_unit(0.35), .line_offset(1.5), .pulse_offset(5.9));
    run_case("slow_8p4", .line_unit(0.35), .line_offset(1.5), .pulse_offset(8.4));
    run_case("fast_0p7", .line_unit(0.16), .line_offset(0.5), .pulse_offset(0.7));
    run_case("fast_3p2", .line_unit(0.16), .line_offset(0.5), .pulse_offset(3.2));
    run_case("fast_5p9", .line_unit(0.16), .line_offset(0.5), .pulse_offset(5.9));
    run_case("fast_8p4", .line_unit(0.16), .line_offset(0.5), .pulse_offset(8.4));

    run_case("coincident_edges", .pulse_offset(0.0));
    run_case("missed_pulse", .miss(16));

    run_case("noise_seed_1", .flip(0.01), .noise_seed(1));
    run_case("noise_seed_2", .flip(0.01), .noise_seed(2));
    run_case("noise_seed_3", .flip(0.01), .noise_seed(3));

    run_case("early_end", .kind("early_end"));
    run_case("reset_in_sweep", .kind("reset"));
    run_case("restart", .idle(40));
    run_case("late_preamble", .idle(14));

    run_case("rate_100ppm", .ppm(100.0), .periods(6), .bits_needed(100));
    run_case("rate_200ppm", .ppm(200.0), .periods(6), .bits_needed(100));

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("worst_lock_slots = %0d", worst_lock_slots);
    $finish;
  end
endmodule
