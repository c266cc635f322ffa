// sinc3 decimator by 256 for the copsig bitstream: bit = 1 counts +1, bit = 0 counts -1.
// The dc gain is 256^3 = 2^24, so a bitstream of all ones gives +2^24, which needs 26 bits.
module sinc3_decimator #(
    parameter int RATIO_BITS = 8,
    parameter int WIDTH = 26
) (
    input  logic                    clk,
    input  logic                    rst,
    input  logic                    bit_in,
    output logic signed [WIDTH-1:0] word,
    output logic                    valid
);

  // reset: asserted at once, released on a rising edge
  logic reset_meta, reset_sync;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      reset_meta <= 1'b1;
      reset_sync <= 1'b1;
    end else begin
      reset_meta <= 1'b0;
      reset_sync <= reset_meta;
    end
  end

  // bit is taken on clk's rise, while the latch that drives it is closed. phi1 opens
  // that latch again no earlier than the non-overlap gap after the rise.
  logic sampled;

  always_ff @(posedge clk or posedge reset_sync) begin
    if (reset_sync) sampled <= 1'b0;
    else sampled <= bit_in;
  end

  // integrators at the modulator rate, wrapping modulo 2^WIDTH
  logic signed [WIDTH-1:0] integ1, integ2, integ3;
  logic signed [WIDTH-1:0] step;

  assign step = sampled ? WIDTH'(1) : -WIDTH'(1);

  always_ff @(posedge clk or posedge reset_sync) begin
    if (reset_sync) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + step;
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // decimation count
  logic [RATIO_BITS-1:0] count;
  logic                  last;

  assign last = &count;

  always_ff @(posedge clk or posedge reset_sync) begin
    if (reset_sync) count <= '0;
    else count <= count + 1'b1;
  end

  // differentiators at the output rate
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] diff1, diff2, diff3;

  assign diff1 = integ3 - delay1;
  assign diff2 = diff1 - delay2;
  assign diff3 = diff2 - delay3;

  always_ff @(posedge clk or posedge reset_sync) begin
    if (reset_sync) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= last;
      if (last) begin
        delay1 <= integ3;
        delay2 <= diff1;
        delay3 <= diff2;
        word   <= diff3;
      end
    end
  end

endmodule
