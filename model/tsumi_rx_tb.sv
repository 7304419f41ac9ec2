`timescale 1ps/1ps
// random on-off keyed pulses of random polarity into the model, one decision a slot, errors counted
// after a warm-up of 3 us, 50 time constants of the coupling; noise sections slower than the coupling
// are blocked by it. level_rms_mv is INP-INN at the decision edges, the noise alone with no pulses
module tsumi_rx_tb;
  localparam real DT = 100e-12;
  localparam integer STEP_PS = 100;
  localparam integer STEPS_PER_SLOT = 100;    // 10 ns slots, 100 Mpps
  localparam real PULSE_CENTRE = 5e-9;
  localparam real PULSE_A = 1.2636e19;        // exp(-a t^2), 1.33 GHz wide
  localparam real PULSE_SPAN = 1.5e-9;
  localparam integer EDGE_STEP = 61;          // rising clk 6.1 ns into the slot, placed as in decode
  localparam integer READ_STEP = 71;          // dout read 1 ns after the edge, past the comparator's aperture
  localparam integer WARMUP = 300;

  logic step = 1'b0, clk = 1'b0, noisy = 1'b1;
  logic dout;
  real rfin = 0.0, vth, inp_inn, amplitude, t, sum_squares = 0.0;
  integer bits, stop_errors, seed, slot, i, errors, counted, trace, noise_arg, warmup;
  reg [1023:0] pattern;
  integer pattern_bits;
  logic bit_now, sign_now;

  tsumi_rx #(.DT(DT)) xdut (.step(step), .rfin(rfin), .clk(clk), .vth(vth), .noisy(noisy), .dout(dout), .inp_inn(inp_inn));

  initial begin
    real amp_mv, vth_mv;
    if (!$value$plusargs("amp_mv=%f", amp_mv)) $fatal(1, "no +amp_mv");
    if (!$value$plusargs("bits=%d", bits)) $fatal(1, "no +bits");
    if (!$value$plusargs("errors=%d", stop_errors)) stop_errors = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("warmup=%d", warmup)) warmup = WARMUP;
    if (!$value$plusargs("vth_mv=%f", vth_mv)) vth_mv = 18.0;
    if ($value$plusargs("noise=%d", noise_arg)) noisy = noise_arg != 0;
    if (!$value$plusargs("pattern=%b", pattern)) pattern_bits = 0;
    else if (!$value$plusargs("pattern_bits=%d", pattern_bits)) $fatal(1, "+pattern needs +pattern_bits");
    trace = 0;
    if ($test$plusargs("trace")) begin
      trace = $fopen("trace.dat", "w");
      $fwrite(trace, "time rfin inp_inn\n");
    end
    amplitude = 1e-3 * amp_mv;
    vth = 1e-3 * vth_mv;

    errors = 0;
    counted = 0;
    for (slot = 0; counted < bits && (stop_errors == 0 || errors < stop_errors); slot = slot + 1) begin
      if (pattern_bits > 0) begin
        bit_now = pattern[pattern_bits - 1 - (slot % pattern_bits)];
        sign_now = slot % 3 == 0;
      end else begin
        bit_now = $random(seed) & 1;
        sign_now = $random(seed) & 1;
      end

      for (i = 0; i < STEPS_PER_SLOT; i = i + 1) begin
        t = i * DT - PULSE_CENTRE;
        rfin = (bit_now && t < PULSE_SPAN && t > -PULSE_SPAN) ? (sign_now ? -amplitude : amplitude) * $exp(-PULSE_A * t * t) : 0.0;
        step = ~step;

        // the blocks have stepped 1 ps on; the clock moves then, and the last edge's decision is read
        #1;
        if (trace) $fwrite(trace, "%.6e %.6e %.6e\n", (slot * STEPS_PER_SLOT + i) * DT, rfin, inp_inn);
        if (i == EDGE_STEP) begin
          clk = 1'b1;
          if (slot >= warmup) sum_squares = sum_squares + inp_inn * inp_inn;
        end else if (i == EDGE_STEP + 20)
          clk = 1'b0;
        else if (i == READ_STEP && slot >= warmup) begin
          counted = counted + 1;
          if (dout !== bit_now) errors = errors + 1;
        end
        #(STEP_PS - 1);
      end
    end
    if (trace) $fclose(trace);
    $display("bits = %0d", counted);
    $display("errors = %0d", errors);
    if (counted > 0) $display("level_rms_mv = %.6f", 1e3 * $sqrt(sum_squares / counted));
    $finish;
  end
endmodule
