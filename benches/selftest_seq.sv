`timescale 1ns / 1ps

// d_cosim takes the ports in this order, inputs first; sel is split so that each bit has its own node
module selftest_seq (
  input  logic clk10m,
  input  logic rst_n,
  input  logic start,
  output logic lo_en,
  output logic tst,
  output logic buf_en,
  output logic sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7,
  output logic strobe,
  output logic done
);

  logic [7:0] sel;
  logic       rst_n_late;

  // Icarus sets the inputs before any process waits on them, so a reset held low from time 0 would never
  // be seen as an edge. The sequencer gets rst_n 1 ps late, which it sees as the falling edge from X.
  assign #1ps rst_n_late = rst_n;

  seq sequencer (.clk10m, .rst_n(rst_n_late), .start, .lo_en, .tst, .buf_en, .sel, .strobe, .done);

  assign {sel7, sel6, sel5, sel4, sel3, sel2, sel1, sel0} = sel;

endmodule
