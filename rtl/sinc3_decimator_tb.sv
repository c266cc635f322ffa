`timescale 1ns / 100fs

module sinc3_decimator_tb;

  localparam real HALF_PERIOD = 976.5625;
  localparam int RATIO = 256;
  localparam int TAPS = 3 * RATIO - 2;
  localparam longint FULL_SCALE = 64'd1 << 24;
  localparam int CYCLE_LIMIT = 200000;
  localparam int WORD_LIMIT = CYCLE_LIMIT / RATIO + 1;

  // the word set on rising edge k, and read on falling edge k just after it, weighs the
  // bits taken on rising edges k-4 to k-769
  localparam int LATENCY = 4;

  // bit follows the model's decision once phi1 opens the latch, no earlier than the
  // non-overlap gap after clk rises
  localparam real LATCH_OPEN = 5.0;

  localparam int SETTLE = 4;
  localparam int MEASURE = 32;

  // summed over a stretch, the word weights are one per bit except for a ramp of 511 bits
  // at each end. The two ramps differ from a plain window by 2 * 256 / 3 bits at most, which
  // bounds the difference of the means for any bitstream.
  localparam real DC_TOLERANCE = 2.0 / (3.0 * MEASURE);

  localparam real OVERLOAD = 1.44;
  localparam int OVERLOAD_RUN = 1000;
  localparam real PI = 3.141592653589793;
  localparam real SINE_AMPLITUDE = 0.7;
  localparam int SINE_PERIOD = 2048;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real x = 0.0;
  logic bit_out, bit_in;
  real u1, u2, vout1, vout2;
  logic signed [25:0] word;
  logic valid;

  copsig_model model (
      .clk(clk),
      .rst(rst),
      .x(x),
      .bit_out(bit_out),
      .u1(u1),
      .u2(u2),
      .vout1(vout1),
      .vout2(vout2)
  );

  sinc3_decimator dut (
      .clk(clk),
      .rst(rst),
      .bit_in(bit_in),
      .word(word),
      .valid(valid)
  );

  always #HALF_PERIOD clk = ~clk;

  assign #LATCH_OPEN bit_in = bit_out;

  // sampled bits and every word
  logic samples[CYCLE_LIMIT];
  longint word_values[WORD_LIMIT];
  int word_falls[WORD_LIMIT];
  int rises = 0;
  int falls = 0;
  int words = 0;
  int checked = 0;
  int mismatches = 0;
  int failures = 0;

  // coefficients of ((1 - z^-256) / (1 - z^-1))^3, three boxcars convolved
  longint coefficient[TAPS];

  initial begin : coefficients
    longint pair[2 * RATIO - 1];
    longint total;
    for (int i = 0; i < 2 * RATIO - 1; i++) pair[i] = 0;
    for (int i = 0; i < RATIO; i++)
      for (int j = 0; j < RATIO; j++) pair[i + j] += 1;
    total = 0;
    for (int k = 0; k < TAPS; k++) begin
      coefficient[k] = 0;
      for (int m = k - RATIO + 1; m <= k; m++)
        if (m >= 0 && m < 2 * RATIO - 1) coefficient[k] += pair[m];
      total += coefficient[k];
    end
    if (total != FULL_SCALE) begin
      $display("coefficients sum to %0d", total);
      failures++;
    end
  end

  task automatic direct_sinc3(input int fall, output longint sum, output bit known);
    sum = 0;
    known = fall - LATENCY - TAPS + 1 >= 0;
    for (int t = 0; t < TAPS && known; t++) begin
      logic sample;
      sample = samples[fall-LATENCY-t];
      if ($isunknown(sample)) known = 0;
      sum += sample ? coefficient[t] : -coefficient[t];
    end
  endtask

  // bits on the rising edge, as the decimator takes them
  always @(posedge clk) begin
    samples[rises] = bit_in;
    rises++;
    if (rises >= CYCLE_LIMIT) begin
      $display("timeout after %0d cycles", rises);
      failures++;
      finish_report();
    end
  end

  // words on the falling edge, half a cycle after they are set
  always @(negedge clk) begin
    if ($isunknown(valid)) begin
      $display("valid unknown at fall %0d", falls);
      failures++;
    end else if (valid && !rst) begin
      longint expected;
      bit known;
      word_values[words] = $isunknown(word) ? 0 : $signed(word);
      word_falls[words] = falls;
      if (words > 0 && falls - word_falls[words-1] != RATIO) begin
        $display("word %0d after %0d cycles", words, falls - word_falls[words-1]);
        failures++;
      end

      // the first three words hold the reset state of the differentiators
      if (words >= 3) begin
        direct_sinc3(falls, expected, known);
        checked++;
        if (!known || $isunknown(word) || $signed(word) != expected) begin
          if (mismatches < 10 && !known)
            $display("word %0d at fall %0d: bits unknown", words, falls);
          else if (mismatches < 10)
            $display("word %0d at fall %0d: %0d, direct sinc3 %0d", words, falls, $signed(word),
                     expected);
          mismatches++;
          failures++;
        end
      end
      words++;
    end

    falls++;
  end

  task automatic finish_report();
    $display("words checked %0d, mismatches %0d", checked, mismatches);
    $display("failures = %0d", failures);
    $finish;
  endtask

  task automatic wait_words(input int count);
    int target;
    target = words + count;
    wait (words >= target);
  endtask

  // mean of the words against the mean of the bits under them
  task automatic check_dc(input real level, input int first, input int count);
    longint word_sum, bit_sum;
    int start, stop, unknown;
    real word_mean, bit_mean;
    word_sum = 0;
    bit_sum = 0;
    unknown = 0;
    for (int i = first; i < first + count; i++) word_sum += word_values[i];
    start = word_falls[first] - LATENCY - TAPS / 2 - RATIO / 2 + 1;
    stop = word_falls[first+count-1] - LATENCY - TAPS / 2 + RATIO / 2;
    for (int j = start; j <= stop; j++) begin
      if ($isunknown(samples[j])) unknown++;
      bit_sum += samples[j] === 1'b1 ? 1 : -1;
    end
    word_mean = real'(word_sum) / (count * real'(FULL_SCALE));
    bit_mean = real'(bit_sum) / (stop - start + 1);
    $display("dc x = %6.3f: word mean %9.6f, bit mean %9.6f over %0d bits", level, word_mean,
             bit_mean, stop - start + 1);
    if (unknown > 0) begin
      $display("dc x = %6.3f: %0d bits unknown", level, unknown);
      failures++;
    end else if (word_mean - bit_mean > DC_TOLERANCE || bit_mean - word_mean > DC_TOLERANCE) begin
      $display("dc x = %6.3f: word mean off by more than %f", level, DC_TOLERANCE);
      failures++;
    end
  endtask

  task automatic dc_stretch(input real level, output int first, output int last_fall);
    @(negedge clk) x = level;
    wait_words(SETTLE);
    first = words;
    wait_words(MEASURE);
    last_fall = falls;
    check_dc(level, first, MEASURE);
  endtask

  // longest unbroken run of one bit value, and the words lying wholly inside it
  task automatic overload_stretch(input real level);
    int first, start, stop, run, best_stop, best_run, full, wrong;
    logic value;
    longint target;
    value = level > 0;
    target = value ? FULL_SCALE : -FULL_SCALE;
    @(negedge clk) start = falls;
    dc_stretch(level, first, stop);

    run = 0;
    best_run = 0;
    best_stop = start;
    for (int j = start; j < stop; j++) begin
      run = samples[j] === value ? run + 1 : 0;
      if (run > best_run) begin
        best_run = run;
        best_stop = j;
      end
    end

    full = 0;
    wrong = 0;
    for (int i = 0; i < words; i++) begin
      if (word_falls[i] - LATENCY - TAPS + 1 > best_stop - best_run &&
          word_falls[i] - LATENCY <= best_stop) begin
        full++;
        if (word_values[i] != target) wrong++;
      end
    end
    $display("overload x = %5.2f: run of %0d %0bs, %0d words inside, %0d not %0d", level, best_run,
             value, full, wrong, target);
    if (best_run < OVERLOAD_RUN) begin
      $display("overload x = %5.2f: run shorter than %0d", level, OVERLOAD_RUN);
      failures++;
    end
    if (full == 0) begin
      $display("overload x = %5.2f: no word inside the run", level);
      failures++;
    end
    failures += wrong;
  endtask

  task automatic sine_stretch(input int periods);
    int first, target;
    longint low, high;
    first = words;
    target = words + 1 + periods * SINE_PERIOD / RATIO;
    for (int n = 0; n < periods * SINE_PERIOD; n++)
      @(negedge clk) x = SINE_AMPLITUDE * $sin(2.0 * PI * n / SINE_PERIOD);
    @(negedge clk) x = 0.0;
    wait (words >= target);

    low = 0;
    high = 0;
    for (int i = first + SETTLE; i < target; i++) begin
      if (word_values[i] < low) low = word_values[i];
      if (word_values[i] > high) high = word_values[i];
    end
    $display("sine x = %4.2f: words from %9.6f to %9.6f of full scale", SINE_AMPLITUDE,
             real'(low) / FULL_SCALE, real'(high) / FULL_SCALE);
  endtask

  initial begin : stimulus
    int first, last_fall, expected_words;
    real levels[5];
    levels = '{-1.0, -0.6, 0.0, 0.6, 1.0};

    #(10.5 * HALF_PERIOD) rst = 1'b0;

    foreach (levels[i]) dc_stretch(levels[i], first, last_fall);
    overload_stretch(OVERLOAD);
    overload_stretch(-OVERLOAD);
    sine_stretch(4);
    dc_stretch(0.3, first, last_fall);

    expected_words = 8 * (SETTLE + MEASURE) + 4 * SINE_PERIOD / RATIO - 3;
    if (checked < expected_words) begin
      $display("only %0d words checked against the direct sinc3", checked);
      failures++;
    end
    finish_report();
  end

endmodule
