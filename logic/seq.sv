`timescale 1ns / 1ps

// A run is taken on a rising edge of start seen by clk10m (low at one edge, high at the next) while no
// run is in progress, so start must meet the flip-flops' setup time to clk10m. done stays high from the
// end of a run until the next run is taken, or reset.
module seq #(
  parameter int SETTLE_CYCLES = 25
) (
  input  logic       clk10m,
  input  logic       rst_n,
  input  logic       start,
  output logic       lo_en,
  output logic       tst,
  output logic       buf_en,
  output logic [7:0] sel,
  output logic       strobe,
  output logic       done
);

  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

  typedef enum logic [2:0] {
    IDLE,
    ENTER,
    WAKE,
    SETTLE,
    STROBE,
    LEAVE,
    RELEASE
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [2:0]            input_index;
  logic                  start_seen;

  wire start_edge = start & ~start_seen;

  always_ff @(posedge clk10m or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      count       <= '0;
      input_index <= '0;
      start_seen  <= 1'b1;
      lo_en       <= 1'b1;
      tst         <= 1'b0;
      buf_en      <= 1'b0;
      sel         <= '0;
      strobe      <= 1'b0;
      done        <= 1'b0;
    end else begin
      start_seen <= start;

      case (state)
        IDLE: begin
          if (start_edge) begin
            state <= ENTER;
            tst   <= 1'b1;
            done  <= 1'b0;
          end
        end

        // tst closes one cycle before lo_en falls
        ENTER: begin
          state  <= WAKE;
          lo_en  <= 1'b0;
          buf_en <= 1'b1;
          count  <= COUNT_BITS'(SETTLE_CYCLES - 1);
        end

        // one settling count with no input selected, for the buffer to wake
        WAKE: begin
          if (count == 0) begin
            state       <= SETTLE;
            input_index <= '0;
            sel         <= 8'b0000_0001;
            count       <= COUNT_BITS'(SETTLE_CYCLES - 1);
          end else begin
            count <= count - 1'b1;
          end
        end

        SETTLE: begin
          if (count == 0) begin
            state  <= STROBE;
            strobe <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end

        STROBE: begin
          strobe <= 1'b0;
          if (input_index == 3'd7) begin
            state  <= LEAVE;
            sel    <= '0;
            buf_en <= 1'b0;
            lo_en  <= 1'b1;
          end else begin
            state       <= SETTLE;
            input_index <= input_index + 1'b1;
            sel         <= sel << 1;
            count       <= COUNT_BITS'(SETTLE_CYCLES - 1);
          end
        end

        // tst opens one cycle after lo_en rises
        LEAVE: begin
          state <= RELEASE;
          tst   <= 1'b0;
        end

        RELEASE: begin
          state <= IDLE;
          done  <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
