`timescale 1ns / 1ps

// Slew, tail and wake delay are fitted to the slowest corner (cold) of the buf and buf_wake benches, from
// the schematic runs of `signoff sim signoff/humiq.toml buf --corner slow,cold --samples 0` and the same
// for buf_wake (vin 0.6 V), with the decks' output error traced: within 1 mV 0.71 us after a 0.5 V step
// and 1.13 us after buf_en rises (0.45 and 0.64 us at tt). The offset is the error at 2 us at slow.
module testbuf #(
  parameter real SLEW_V_PER_US = 1.2,
  parameter real TAIL_NS       = 80.0,
  parameter real WAKE_NS       = 350.0,
  parameter real OFFSET_V      = 5.5e-6,
  parameter real STEP_NS       = 5.0
) (
  input  real  in,
  input  logic buf_en,
  output real  out
);

  localparam real UNDEFINED = 0.0 / 0.0;
  localparam real MAX_STEP_V = SLEW_V_PER_US * STEP_NS * 1.0e-3;
  localparam real TAIL_FRACTION = 1.0 - $exp(-STEP_NS / TAIL_NS);

  real     level;
  real     change;
  realtime enabled_at;

  always @(posedge buf_en) enabled_at = $realtime;

  // disabled, the output is high-impedance and the tester's load pulls the pin to ground; an undefined
  // input (mux all off) leaves the output undefined and its level where it was
  initial begin
    level = 0.0;
    out = UNDEFINED;
    forever begin
      #(STEP_NS);
      if (buf_en !== 1'b1) begin
        level = 0.0;
        out = UNDEFINED;
      end else if ($realtime - enabled_at < WAKE_NS) begin
        out = level;
      end else if (in != in) begin
        out = UNDEFINED;
      end else begin
        change = TAIL_FRACTION * (in + OFFSET_V - level);
        if (change > MAX_STEP_V) change = MAX_STEP_V;
        if (change < -MAX_STEP_V) change = -MAX_STEP_V;
        level = level + change;
        out = level;
      end
    end
  end

endmodule
