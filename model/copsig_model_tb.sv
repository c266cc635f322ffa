// runs copsig_model on the input in +input (one x per line, one line per cycle) and writes
// bit, u1, u2, vout1 and vout2 of each cycle to +output
module copsig_model_tb;

  parameter real GAIN_IN = 0.8;
  parameter real COUPLING = 0.5;
  parameter real LEAK1 = 0.0;
  parameter real LEAK2 = 0.0;
  parameter real ERROR_OFFSET = 0.0;
  parameter real ERROR_SLOPE = 0.0;
  parameter real VCAP = 1.125;
  parameter real STEP1_V = 0.0135;
  parameter real CV_K1 = 0.0;
  parameter real CV_K2 = 0.0;
  parameter real VOUT1_LOW = 0.3;
  parameter real VOUT1_HIGH = 1.6;
  parameter real VMID = 0.9;
  parameter real STEP2_V = 0.05;
  parameter real VOUT2_LOW = 0.2;
  parameter real VOUT2_HIGH = 1.6;
  parameter real OFFSET1 = 0.0;
  parameter real OFFSET2 = 0.0;
  parameter real NOISE1 = 0.0;
  parameter int SEED = 1;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real x = 0.0;
  logic bit_out;
  real u1, u2, vout1, vout2;

  copsig_model #(
      .GAIN_IN(GAIN_IN), .COUPLING(COUPLING), .LEAK1(LEAK1), .LEAK2(LEAK2),
      .ERROR_OFFSET(ERROR_OFFSET), .ERROR_SLOPE(ERROR_SLOPE),
      .VCAP(VCAP), .STEP1_V(STEP1_V), .CV_K1(CV_K1), .CV_K2(CV_K2),
      .VOUT1_LOW(VOUT1_LOW), .VOUT1_HIGH(VOUT1_HIGH),
      .VMID(VMID), .STEP2_V(STEP2_V), .VOUT2_LOW(VOUT2_LOW), .VOUT2_HIGH(VOUT2_HIGH),
      .OFFSET1(OFFSET1), .OFFSET2(OFFSET2), .NOISE1(NOISE1), .SEED(SEED)
  ) dut (.*);

  string input_path, output_path;
  integer source, sink, count;
  real next;

  initial begin
    if (!$value$plusargs("input=%s", input_path) || !$value$plusargs("output=%s", output_path))
      $fatal(1, "give +input=FILE and +output=FILE");
    source = $fopen(input_path, "r");
    sink = $fopen(output_path, "w");
    if (source == 0 || sink == 0) $fatal(1, "cannot open %s or %s", input_path, output_path);

    // one cycle in reset, as after rst falls
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    rst = 1'b0;

    count = 0;
    while ($fscanf(source, "%f\n", next) == 1) begin
      x = next;
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      $fwrite(sink, "%0d %.6f %.6f %.6f %.6f\n", bit_out, u1, u2, vout1, vout2);
      count = count + 1;
    end
    if (!$feof(source)) $fatal(1, "unreadable line after %0d cycles in %s", count, input_path);
    $fclose(sink);
    $display("cycles = %0d", count);
    $finish;
  end

endmodule
