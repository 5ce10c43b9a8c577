`timescale 1ns/1ps

// Plays a recorded envelope into rx_model, one sample a step, and records the differential outputs.
// Samples are applied half a step after the model's updates so that the two never race.
module rx_drive;

  parameter real STEP_NS = 0.5;

  real rf_i, rf_q;
  logic lo_en, tst;
  real outip, outin, outqp, outqn, vcm, vref_n, vref_p, vbias;
  string stimulus_path, record_path;
  integer stimulus, record, count, samples;

  rx_model #(
`include "rx_params.svh"
    .STEP_NS(STEP_NS)
  ) dut (
    .rf_i(rf_i), .rf_q(rf_q), .lo_en(lo_en), .tst(tst),
    .outip(outip), .outin(outin), .outqp(outqp), .outqn(outqn),
    .vcm(vcm), .vref_n(vref_n), .vref_p(vref_p), .vbias(vbias)
  );

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("record=%s", record_path)) begin
      $display("rx_drive: +stimulus=FILE and +record=FILE are needed");
      $fatal(1);
    end
    stimulus = $fopen(stimulus_path, "r");
    record = $fopen(record_path, "w");
    if (stimulus == 0 || record == 0) begin
      $display("rx_drive: cannot open %s or %s", stimulus_path, record_path);
      $fatal(1);
    end
    rf_i = 0.0;
    rf_q = 0.0;
    lo_en = 1'b1;
    tst = 1'b0;
    samples = 0;
    $fwrite(record, "outi outq vcm\n");
    #(STEP_NS / 2.0);
    forever begin
      count = $fscanf(stimulus, "%f %f\n", rf_i, rf_q);
      if (count != 2) begin
        $fclose(record);
        $display("samples = %0d", samples);
        $finish;
      end
      $fwrite(record, "%.9e %.9e %.6e\n", outip - outin, outqp - outqn, vcm);
      samples = samples + 1;
      #(STEP_NS);
    end
  end

endmodule
