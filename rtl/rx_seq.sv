// Bring-up sequencer: bias wait, calibration, CDR acquisition, PRBS sync, ready.
module rx_seq (
  input  logic        clk_word,
  input  logic        rst_word_n,
  input  logic        restart,
  input  logic        skip_calibration,
  input  logic [9:0]  bias_words,
  input  logic [7:0]  timeout_blocks,     // time-out of every waiting state, in blocks of 64 words
  input  logic        cal_done,
  input  logic        cdr_locked,
  input  logic        prbs_locked,
  output logic [2:0]  state,
  output logic        ready,
  output logic        cal_start,
  output logic        cdr_run,
  output logic        prbs_resync,
  output logic        timed_out,
  output logic [2:0]  timeout_state
);

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] CAL     = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] SYNC    = 3'd4;
  localparam logic [2:0] READY   = 3'd5;
  localparam logic [2:0] HALTED  = 3'd7;

  logic [15:0] timer;
  logic        expired;

  assign expired = (timer[15:6] >= 10'(timeout_blocks));

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      state         <= RESET;
      ready         <= 1'b0;
      cal_start     <= 1'b0;
      cdr_run       <= 1'b0;
      prbs_resync   <= 1'b0;
      timed_out     <= 1'b0;
      timeout_state <= RESET;
      timer         <= '0;
    end else begin
      cal_start   <= 1'b0;
      prbs_resync <= 1'b0;
      timer       <= (timer == 16'hFFFF) ? timer : timer + 16'd1;

      if (restart) begin
        state     <= BIAS;
        ready     <= 1'b0;
        cdr_run   <= 1'b0;
        timed_out <= 1'b0;
        timer     <= '0;
      end else begin
        case (state)
          RESET: begin
            state <= BIAS;
            timer <= '0;
          end

          BIAS: begin
            if (timer >= 16'(bias_words)) begin
              timer <= '0;
              if (skip_calibration) begin
                state   <= ACQUIRE;
                cdr_run <= 1'b1;
              end else begin
                state     <= CAL;
                cal_start <= 1'b1;
              end
            end
          end

          CAL: begin
            // cal_done is taken from the second word on, after the start has reached the engine
            if (cal_done && timer > 16'd1) begin
              state   <= ACQUIRE;
              cdr_run <= 1'b1;
              timer   <= '0;
            end else if (expired) begin
              state         <= HALTED;
              timed_out     <= 1'b1;
              timeout_state <= CAL;
            end
          end

          ACQUIRE: begin
            if (cdr_locked) begin
              state       <= SYNC;
              prbs_resync <= 1'b1;
              timer       <= '0;
            end else if (expired) begin
              state         <= HALTED;
              cdr_run       <= 1'b0;
              timed_out     <= 1'b1;
              timeout_state <= ACQUIRE;
            end
          end

          SYNC: begin
            if (prbs_locked && timer > 16'd1) begin
              state <= READY;
              ready <= 1'b1;
            end else if (expired) begin
              state         <= HALTED;
              timed_out     <= 1'b1;
              timeout_state <= SYNC;
            end
          end

          READY: ;

          default: ;
        endcase
      end
    end
  end

endmodule
