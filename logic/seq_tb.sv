`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD_NS = 100.0;
  localparam int  SETTLE_CYCLES = 25;
  localparam int  STEP_CYCLES = SETTLE_CYCLES + 1;
  localparam int  FIRST_SELECT = 1 + SETTLE_CYCLES;
  localparam int  LEAVE = FIRST_SELECT + 8 * STEP_CYCLES;
  localparam int  RELEASE = LEAVE + 1;
  localparam int  DONE = LEAVE + 2;
  localparam int  TAIL_CYCLES = 4;
  localparam int  MAX_MESSAGES = 20;

  // a settled reading
  localparam real TOLERANCE_V = 0.3e-3;

  logic       clk10m = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       lo_en, tst, buf_en, strobe, done;
  logic [7:0] sel;

  real rf_i = 0.0;
  real rf_q = 0.0;
  real outip, outin, outqp, outqn, vcm, vref_n, vref_p, vbias;
  real mux_out, atest;

  int          failures = 0;
  int          messages = 0;
  int          readings;
  logic        watching = 1'b0;
  logic [12:0] unknown_seen = '0;

  wire [12:0] outputs = {lo_en, tst, buf_en, sel, strobe, done};

  always #(PERIOD_NS / 2.0) clk10m = ~clk10m;

  // offsets and a bias level apart from vref_p, so that every input reads a different level
  rx_model #(
    .VOS_I_V(1.0e-3),
    .VOS_Q_V(-0.6e-3),
    .VBIAS_V(0.70)
  ) rx (
    .rf_i(rf_i), .rf_q(rf_q), .lo_en(lo_en), .tst(tst),
    .outip(outip), .outin(outin), .outqp(outqp), .outqn(outqn),
    .vcm(vcm), .vref_n(vref_n), .vref_p(vref_p), .vbias(vbias)
  );

  tmux mux (
    .in0(outip), .in1(outin), .in2(outqp), .in3(outqn),
    .in4(vcm), .in5(vref_n), .in6(vref_p), .in7(vbias),
    .sel(sel), .out(mux_out)
  );

  testbuf buffer (.in(mux_out), .buf_en(buf_en), .out(atest));

  seq dut (
    .clk10m(clk10m), .rst_n(rst_n), .start(start),
    .lo_en(lo_en), .tst(tst), .buf_en(buf_en), .sel(sel), .strobe(strobe), .done(done)
  );

  // unknown outputs, at every clock edge and reset edge once reset has been asserted
  always @(clk10m or rst_n) begin
    #1;
    if (watching)
      for (int b = 0; b < 13; b++)
        if ($isunknown(outputs[b])) unknown_seen[b] = 1'b1;
  end

  function automatic real node(int index);
    case (index)
      0: return outip;
      1: return outin;
      2: return outqp;
      3: return outqn;
      4: return vcm;
      5: return vref_n;
      6: return vref_p;
      default: return vbias;
    endcase
  endfunction

  function automatic string bits(logic [12:0] value);
    return $sformatf("lo_en %b tst %b buf_en %b sel %b strobe %b done %b",
                     value[12], value[11], value[10], value[9:2], value[1], value[0]);
  endfunction

  task automatic fail(string message);
    failures++;
    if (messages < MAX_MESSAGES) $display("seq_tb: %s", message);
    messages++;
  endtask

  // the cycle table, k cycles after the edge that takes start
  function automatic logic [12:0] expected(int k);
    logic       exp_lo_en, exp_tst, exp_buf_en, exp_strobe, exp_done;
    logic [7:0] exp_sel;
    exp_tst = k < RELEASE;
    exp_lo_en = !(k >= 1 && k < LEAVE);
    exp_buf_en = k >= 1 && k < LEAVE;
    exp_sel = '0;
    exp_strobe = 1'b0;
    if (k >= FIRST_SELECT && k < LEAVE) begin
      exp_sel = 8'b1 << ((k - FIRST_SELECT) / STEP_CYCLES);
      exp_strobe = (k - FIRST_SELECT) % STEP_CYCLES == SETTLE_CYCLES;
    end
    exp_done = k >= DONE;
    return {exp_lo_en, exp_tst, exp_buf_en, exp_sel, exp_strobe, exp_done};
  endfunction

  task automatic check_idle(string where, logic exp_done);
    logic [12:0] idle = {1'b1, 1'b0, 1'b0, 8'b0, 1'b0, exp_done};
    if (outputs !== idle) fail($sformatf("%s: %s, expected %s", where, bits(outputs), bits(idle)));
  endtask

  // read at the edge where strobe falls, before sel moves on
  task automatic check_reading(int run, int k);
    int  index = (k - FIRST_SELECT) / STEP_CYCLES;
    real reading = atest;
    real level = node(index);
    readings++;
    if (!(reading - level <= TOLERANCE_V && level - reading <= TOLERANCE_V))
      fail($sformatf("run %0d, strobe of in%0d: reading %.6f V, node %.6f V", run, index, reading, level));
  endtask

  // one run from a start edge; start is held high throughout when hold_start is set, else pulsed again
  // mid-run, where it must be ignored. A reset at cycle reset_at ends the run there.
  task automatic run_sequence(int run, bit hold_start, int reset_at);
    readings = 0;
    @(negedge clk10m) start = 1'b1;
    for (int k = 0; k <= DONE + TAIL_CYCLES; k++) begin
      @(posedge clk10m);
      if (strobe === 1'b1) check_reading(run, k - 1);
      #1;
      if (outputs !== expected(k))
        fail($sformatf("run %0d, cycle %0d: %s, expected %s", run, k, bits(outputs), bits(expected(k))));
      if (!hold_start) start = k == 100;
      if (k == reset_at) begin
        @(negedge clk10m) rst_n = 1'b0;
        #1 check_idle($sformatf("run %0d, reset at cycle %0d", run, k), 1'b0);
        repeat (2) @(posedge clk10m);
        #1 check_idle($sformatf("run %0d, in reset", run), 1'b0);
        @(negedge clk10m) rst_n = 1'b1;
        start = 1'b0;
        repeat (3) begin
          @(posedge clk10m);
          #1 check_idle($sformatf("run %0d, after reset", run), 1'b0);
        end
        return;
      end
    end
    start = 1'b0;
    if (readings != 8) fail($sformatf("run %0d: %0d strobes, expected 8", run, readings));
  endtask

  task automatic settle_idle(int run);
    repeat (3) begin
      @(posedge clk10m);
      #1 check_idle($sformatf("after run %0d", run), 1'b1);
    end
  endtask

  initial begin
    #10 rst_n = 1'b0;
    watching = 1'b1;
    #1 check_idle("in reset", 1'b0);
    repeat (2) @(negedge clk10m);
    rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk10m);
      #1 check_idle("after reset", 1'b0);
    end

    run_sequence(1, 1'b0, -1);
    settle_idle(1);
    run_sequence(2, 1'b1, -1);
    settle_idle(2);
    run_sequence(3, 1'b0, 120);
    run_sequence(4, 1'b0, -1);
    settle_idle(4);

    $display("failures = %0d", failures);
    $display("x_outputs = %0d", $countones(unknown_seen));
    $finish(0);
  end

endmodule
