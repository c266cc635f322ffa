// Second-order loop of copsig, one step per clock cycle. u1 is the charge on Cf1 less
// its charge at vcap, in units of Cr1 Vr; u2 is the charge on Cf2 less its charge at
// vmid, in units of Cr2 Vr. x is (vin - vmid) / 0.5 V, and bit = 1 selects vrefp.
module copsig_model #(
    // loop
    parameter real GAIN_IN      = 0.8,    // Cs / Cr1
    parameter real COUPLING     = 0.5,    // (Cin2 / Cf1) (Cr1 / Cr2)
    parameter real LEAK1        = 0.0,    // charge lost per cycle, 1 - a1
    parameter real LEAK2        = 0.0,

    // first integrator's charge error per cycle, offset and slope in x
    parameter real ERROR_OFFSET = 0.0,
    parameter real ERROR_SLOPE  = 0.0,

    // vout1 from u1 through Cf1's C(V) = C0 (1 + K1 dv + K2 dv^2), dv = vout1 - VCAP
    parameter real VCAP         = 1.125,
    parameter real STEP1_V      = 0.0135, // Cr1 Vr / C0
    parameter real CV_K1        = 0.0,
    parameter real CV_K2        = 0.0,
    parameter real VOUT1_LOW    = 0.3,    // OTA1 output limits
    parameter real VOUT1_HIGH   = 1.6,

    // vout2 = VMID + STEP2_V u2, clipped at OTA2's output limits
    parameter real VMID         = 0.9,
    parameter real STEP2_V      = 0.05,   // Cr2 Vr / Cf2
    parameter real VOUT2_LOW    = 0.2,
    parameter real VOUT2_HIGH   = 1.6,

    // mismatch and noise
    parameter real OFFSET1      = 0.0,    // OTA1 offset as charge per cycle, units of Cr1 Vr
    parameter real OFFSET2      = 0.0,    // comparator offset in units of u2
    parameter real NOISE1       = 0.0,    // rms charge noise per cycle, units of Cr1 Vr
    parameter int  SEED         = 1
) (
    input  logic clk,
    input  logic rst,
    input  real  x,
    output logic bit_out,
    output real  u1,
    output real  u2,
    output real  vout1,
    output real  vout2
);

  // charge on Cf1 in volts of C0, and its inverse by Newton's method
  function automatic real cf1_charge(input real dv);
    return dv + CV_K1 * dv * dv / 2.0 + CV_K2 * dv * dv * dv / 3.0;
  endfunction

  function automatic real cf1_level(input real charge);
    real dv;
    dv = charge;
    repeat (4) dv = dv - (cf1_charge(dv) - charge) / (1.0 + CV_K1 * dv + CV_K2 * dv * dv);
    return dv;
  endfunction

  integer seed;
  real x_held, d, noise, next1, next2, level1, level2;

  initial seed = SEED;

  always @(posedge clk or posedge rst) begin
    if (rst) begin
      u1      <= 0.0;
      u2      <= 0.0;
      bit_out <= 1'b0;
      x_held  <= 0.0;
      vout1   <= VCAP;
      vout2   <= VMID;
    end else begin
      // decision on the u2 left by the last phi2
      d = (u2 + OFFSET2 >= 0.0) ? 1.0 : -1.0;

      noise = (NOISE1 > 0.0) ? NOISE1 * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
      next1 = (1.0 - LEAK1) * u1 + GAIN_IN * x_held - d
            + ERROR_OFFSET + ERROR_SLOPE * x_held + OFFSET1 + noise;
      next2 = (1.0 - LEAK2) * u2 + COUPLING * u1 - d;

      // OTA1 limits act on vout1, through C(V)
      level1 = VCAP + cf1_level(next1 * STEP1_V);
      if (level1 > VOUT1_HIGH) begin
        level1 = VOUT1_HIGH;
        next1  = cf1_charge(VOUT1_HIGH - VCAP) / STEP1_V;
      end else if (level1 < VOUT1_LOW) begin
        level1 = VOUT1_LOW;
        next1  = cf1_charge(VOUT1_LOW - VCAP) / STEP1_V;
      end

      level2 = VMID + STEP2_V * next2;
      if (level2 > VOUT2_HIGH) begin
        level2 = VOUT2_HIGH;
        next2  = (VOUT2_HIGH - VMID) / STEP2_V;
      end else if (level2 < VOUT2_LOW) begin
        level2 = VOUT2_LOW;
        next2  = (VOUT2_LOW - VMID) / STEP2_V;
      end

      u1      <= next1;
      u2      <= next2;
      vout1   <= level1;
      vout2   <= level2;
      bit_out <= (d > 0.0);

      // phi1 of this cycle samples the input for the next
      x_held <= x;
    end
  end

endmodule
