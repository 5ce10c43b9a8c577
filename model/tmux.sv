`timescale 1ns / 1ps

// An output with no input on, or with two inputs shorted together, is NaN: the node has no defined
// voltage, and NaN fails every comparison a reading is put to.
module tmux (
  input  real        in0, in1, in2, in3, in4, in5, in6, in7,
  input  logic [7:0] sel,
  output real        out
);

  localparam real UNDEFINED = 0.0 / 0.0;

  always @* begin
    case (sel)
      8'b0000_0001: out = in0;
      8'b0000_0010: out = in1;
      8'b0000_0100: out = in2;
      8'b0000_1000: out = in3;
      8'b0001_0000: out = in4;
      8'b0010_0000: out = in5;
      8'b0100_0000: out = in6;
      8'b1000_0000: out = in7;
      default:      out = UNDEFINED;
    endcase
  end

endmodule
