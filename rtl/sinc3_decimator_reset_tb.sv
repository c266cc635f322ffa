`timescale 1ns / 100fs

module sinc3_decimator_reset_tb;

  localparam real HALF_PERIOD = 976.5625;
  localparam real SETTLE = 1.0;
  localparam int RATIO = 256;
  localparam real LATCH_OPEN = 5.0;

  // left unknown until the sequence drives them
  logic clk;
  logic rst;
  logic bit_in;
  logic signed [25:0] word;
  logic valid;

  sinc3_decimator dut (
      .clk(clk),
      .rst(rst),
      .bit_in(bit_in),
      .word(word),
      .valid(valid)
  );

  int unknowns = 0;
  int clear_failures = 0;
  int checks = 0;
  bit armed = 0;
  bit running = 0;
  bit [15:0] lfsr = 16'hace1;

  task automatic count_unknowns();
    checks++;
    for (int i = 0; i < $bits(word); i++) if ($isunknown(word[i])) unknowns++;
    if ($isunknown(valid)) unknowns++;
  endtask

  // asserted between edges, the outputs must clear before any clock edge
  task automatic assert_reset();
    rst = 1'b1;
    #SETTLE;
    count_unknowns();
    if (word !== '0 || valid !== 1'b0) begin
      $display("outputs not cleared %0t after rst rose: word %h, valid %b", SETTLE, word, valid);
      clear_failures++;
    end
  endtask

  always @(posedge clk or negedge clk) if (armed) #SETTLE count_unknowns();

  always #HALF_PERIOD if (running) clk = ~clk;

  // bitstream changes once phi1 opens the latch, the non-overlap gap after clk rises
  always @(posedge clk)
    if (bit_in !== 1'bx) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      bit_in <= #LATCH_OPEN lfsr[0];
    end

  task automatic run_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // wait for a valid pulse, then cut it short
  task automatic reset_during_valid();
    int waited;
    waited = 0;
    while (valid !== 1'b1 && waited < 2 * RATIO) begin
      @(posedge clk);
      #SETTLE waited++;
    end
    if (valid !== 1'b1 || word === '0) begin
      $display("no valid pulse with a nonzero word to reset");
      clear_failures++;
    end
    #(HALF_PERIOD / 2) assert_reset();
  endtask

  initial begin
    #(3.3 * HALF_PERIOD);
    armed = 1;
    assert_reset();

    // clock starts inside reset, bitstream later
    #(2.1 * HALF_PERIOD) clk = 1'b0;
    running = 1;
    run_cycles(3);
    #(HALF_PERIOD / 3) bit_in = 1'b0;
    run_cycles(2);
    #(HALF_PERIOD * 1.4) rst = 1'b0;
    run_cycles(4 * RATIO);

    // clock high, in a valid pulse
    reset_during_valid();
    run_cycles(3);
    #(HALF_PERIOD * 0.7) rst = 1'b0;
    run_cycles(3 * RATIO);

    // clock low
    @(negedge clk);
    #(HALF_PERIOD * 0.4) assert_reset();
    #(HALF_PERIOD * 2.9) rst = 1'b0;
    run_cycles(3 * RATIO);

    // pulse shorter than a clock phase
    @(posedge clk);
    #(HALF_PERIOD * 0.3) assert_reset();
    #(HALF_PERIOD * 0.2) rst = 1'b0;
    run_cycles(3 * RATIO);

    // on a rising edge
    @(posedge clk) rst = 1'b1;
    #SETTLE count_unknowns();
    run_cycles(2);
    @(posedge clk) rst = 1'b0;
    run_cycles(3 * RATIO);

    $display("checks %0d, outputs not cleared %0d", checks, clear_failures);
    $display("clear_failures = %0d", clear_failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
