`timescale 1ns / 1ps

module pha_top_model #(
    parameter int  RECOVERY   = 0,          // pha_seq's recovery count; 0 keeps its own
    parameter real DT         = 1.0e-9,     // integration step, s

    // pad and split array
    parameter real C_PAD      = 680e-12,
    parameter real R_H        = 4.17e3,
    parameter real R_L        = 417e3,
    parameter real C_MH       = 67.6e-12,   // at the middle of r_h
    parameter real C_ML       = 0.665e-12,  // at the middle of r_l
    parameter real RIN_H      = 51.9,       // HG virtual ground, clamp off
    parameter real RIN_H_CLAMP = 0.81,      // HG virtual ground, clamp carrying
    parameter real RIN_L      = 3.31e3,

    // charge amplifiers
    parameter real CF_H       = 6.30e-12,
    parameter real RF_H       = 220e3,
    parameter real CF_L       = 1.57e-12,
    parameter real RF_L       = 881e3,
    parameter real X_CLAMP    = 0.373,      // outh above its quiescent level where the clamp takes over, V
    parameter real TAU_L      = 33e-9,      // LG output buffer

    // gain stage
    parameter real GAIN       = 3.894,
    parameter real TAU_GAIN   = 41e-9,
    parameter real XG_MAX     = 1.88,       // output swing above its quiescent level at saturation, V

    // hold
    parameter real TAU_HOLD   = 0.557e-6,
    parameter real PED_H      = 0.095e-3,   // step of the held level when hold closes, V
    parameter real PED_L      = 0.088e-3,

    // quiescent held levels in track mode and comparator
    parameter real VH0        = 1.4066,
    parameter real VL0        = 1.3965,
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
  real vmh, vml;  // middles of r_h and r_l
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
    vmh = 0.0;
    vml = 0.0;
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
    // split of the pad charge, each leg a tee of two halves and its middle capacitor
    ih = -vmh / (R_H / 2 + (clamped ? RIN_H_CLAMP : RIN_H));
    il = -vml / (R_L / 2 + RIN_L);
    vmh = vmh + DT * (ih + (vp - vmh) / (R_H / 2)) / C_MH;
    vml = vml + DT * (il + (vp - vml) / (R_L / 2)) / C_ML;
    vp = vp + DT * ((vmh - vp) / (R_H / 2) + (vml - vp) / (R_L / 2) - i_pad) / C_PAD;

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

    // track and hold, with the pedestal once hold closes
    if (!hold) begin
      yh = yh + DT * (xg - yh) / TAU_HOLD;
      yl = yl + DT * (xlb - yl) / TAU_HOLD;
    end
    heldh = VH0 + yh + (hold ? PED_H : 0.0);
    heldl = VL0 + yl + (hold ? PED_L : 0.0);
  end

  // comparator on the held HG value
  always @(posedge strobe) cmp <= (heldh > vth + CMP_OFFSET);

  // output mux
  always @* aout = sel ? heldl : heldh;

endmodule
