`timescale 1ns / 1ps

module pha_top_model #(
    parameter int  RECOVERY   = 0,          // pha_seq's recovery count; 0 keeps its own
    parameter real DT         = 1.0e-9,     // integration step, s

    // pad and split array
    parameter real C_PAD      = 680e-12,
    parameter real R_H        = 4.3e3,
    parameter real R_L        = 430e3,
    parameter real RIN_H      = 73.0,       // HG virtual ground, clamp off
    parameter real RIN_H_CLAMP = 5.0,       // HG virtual ground, clamp carrying
    parameter real RIN_L      = 100.0,

    // charge amplifiers
    parameter real CF_H       = 6.2e-12,
    parameter real RF_H       = 216e3,
    parameter real CF_L       = 1.55e-12,
    parameter real RF_L       = 880e3,
    parameter real X_CLAMP    = 0.30,       // outh above vcm where the clamp takes over, V
    parameter real TAU_L      = 28e-9,      // LG output buffer

    // gain stage
    parameter real GAIN       = 3.9,
    parameter real TAU_GAIN   = 28e-9,      // 112 kOhm and 0.25 pF input lag
    parameter real XG_MAX     = 1.20,       // output swing above vcm at saturation, V

    // hold
    parameter real R_HOLD     = 68e3,
    parameter real C_HOLD     = 10.1e-12,

    // quiescent held levels and comparator
    parameter real VH0        = 1.40,
    parameter real VL0        = 1.40,
    parameter real CMP_OFFSET = 0.0
) (
    input  real  i_pad,
    input  real  vth,
    input  logic clk,
    input  logic rst_n,
    input  logic trig,
    input  logic manual,
    input  logic man_range,
    output real  aout,
    output logic range,
    output logic valid
);

  // state, each a deviation from its quiescent level
  real vp;        // pad
  real xh, xl;    // charge amplifier outputs
  real xlb;       // LG output buffer
  real xg;        // gain stage output
  real yh, yl;    // hold capacitors
  real ih, il;    // currents out of the virtual grounds into the array
  real iclamp;    // overflow carried by the clamp into vgh
  real heldh, heldl;
  logic clamped;

  logic hold, strobe, sel, cmp;

  // a bench that cannot run clk through the product's count asks for another
  if (RECOVERY > 0) begin : seq
    pha_seq #(.RECOVERY(RECOVERY)) sequencer (.*);
  end else begin : seq
    pha_seq sequencer (.*);
  end

  function automatic real clip(input real x, input real hi);
    return (x > hi) ? hi : x;
  endfunction

  initial begin
    vp = 0.0;
    xh = 0.0;
    xl = 0.0;
    xlb = 0.0;
    xg = 0.0;
    yh = 0.0;
    yl = 0.0;
    ih = 0.0;
    il = 0.0;
    iclamp = 0.0;
    clamped = 1'b0;
    cmp = 1'b0;
  end

  always #(DT * 1e9) begin
    // split of the pad charge
    ih = -vp / (R_H + (clamped ? RIN_H_CLAMP : RIN_H));
    il = -vp / (R_L + RIN_L);
    vp = vp + DT * (ih + il - i_pad) / C_PAD;

    // HG charge amplifier and clamp
    xh = xh + DT * (ih - xh / RF_H) / CF_H;
    clamped = (xh >= X_CLAMP);
    iclamp = clamped ? ih - X_CLAMP / RF_H : 0.0;
    if (clamped) xh = X_CLAMP;

    // LG charge amplifier and its buffer
    xl  = xl + DT * (il - xl / RF_L) / CF_L;
    xlb = xlb + DT * (xl - xlb) / TAU_L;

    // gain stage
    xg = xg + DT * (clip(GAIN * xh, XG_MAX) - xg) / TAU_GAIN;

    // track and hold
    if (!hold) begin
      yh = yh + DT * (xg - yh) / (R_HOLD * C_HOLD);
      yl = yl + DT * (xlb - yl) / (R_HOLD * C_HOLD);
    end
    heldh = VH0 + yh;
    heldl = VL0 + yl;
  end

  // comparator on the held HG value
  always @(posedge strobe) cmp <= (heldh > vth + CMP_OFFSET);

  // output mux
  always @* aout = sel ? heldl : heldh;

endmodule
