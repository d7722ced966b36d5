// Bang-bang CDR filter: Alexander votes per chunk, proportional steps on clk_2g, frequency integrator on clk_word.
module rx_cdr (
  input  logic               clk_2g,
  input  logic               rst_2g_n,
  input  logic               clk_word,
  input  logic               rst_word_n,
  input  logic [3:0]         phase,          // one-hot, from the gearbox
  input  logic [7:0]         dout,           // chunk at the inputs
  input  logic [7:0]         eout,
  input  logic               last_data,      // bit 7 of the chunk before
  input  logic               last_edge,
  input  logic               run,            // loop closed
  input  logic               hold,           // loop frozen, pi_data moves to manual_code
  input  logic [5:0]         manual_code,
  input  logic signed [4:0]  skew,
  input  logic signed [5:0]  mon_phase,
  input  logic [2:0]         integral_shift,
  output logic [5:0]         pi_data,        // binary codes
  output logic [5:0]         pi_edge,
  output logic [5:0]         pi_mon,
  output logic [5:0]         pi_data_gray,
  output logic [5:0]         pi_edge_gray,
  output logic [5:0]         pi_mon_gray,
  output logic signed [13:0] frequency,      // steps a word, 12 fraction bits
  output logic               locked
);

  localparam int FRACTION = 12;
  localparam int LOCK_WORDS = 64;
  localparam int LOCK_VOTES = 256;

  // ALEXANDER VOTES
  // An edge sample equal to the bit after its transition is late: the clocks sample after
  // the eye centre and the code must fall. The votes are taken from the inputs in the
  // half cycle before they are captured, which saves a cycle of latency.
  logic [7:0] first_bits, edge_bits, transitions;
  logic [7:0] early_bits, late_bits;

  assign first_bits  = {dout[6:0], last_data};       // bit i pairs dout[i-1] with dout[i]
  assign edge_bits   = {eout[6:0], last_edge};
  assign transitions = first_bits ^ dout;

  always_ff @(posedge clk_2g or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      early_bits <= '0;
      late_bits  <= '0;
    end else begin
      early_bits <= transitions & (edge_bits ^ dout);
      late_bits  <= transitions & ~(edge_bits ^ dout);
    end
  end

  // VOTE COUNTS
  logic [3:0] early_count, late_count, early_vote, late_vote;
  logic       chunk_early, chunk_late;               // more early than late votes, or fewer
  logic [7:0] early_pairs, late_pairs, early_nibbles, late_nibbles;

  assign early_pairs   = (early_bits & 8'h55) + ((early_bits >> 1) & 8'h55);
  assign late_pairs    = (late_bits & 8'h55) + ((late_bits >> 1) & 8'h55);
  assign early_nibbles = (early_pairs & 8'h33) + ((early_pairs >> 2) & 8'h33);
  assign late_nibbles  = (late_pairs & 8'h33) + ((late_pairs >> 2) & 8'h33);
  assign early_count   = early_nibbles[3:0] + early_nibbles[7:4];
  assign late_count    = late_nibbles[3:0] + late_nibbles[7:4];

  always_ff @(posedge clk_2g or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      early_vote  <= '0;
      late_vote   <= '0;
      chunk_early <= 1'b0;
      chunk_late  <= 1'b0;
    end else begin
      early_vote  <= early_count;
      late_vote   <= late_count;
      chunk_early <= (early_count > late_count);
      chunk_late  <= (late_count > early_count);
    end
  end

  // WORD SUMS
  logic [5:0] early_sum, late_sum, early_word, late_word;

  always_ff @(posedge clk_2g or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      early_sum  <= '0;
      late_sum   <= '0;
      early_word <= '0;
      late_word  <= '0;
    end else if (phase[3]) begin
      early_word <= early_sum + 6'(early_vote);
      late_word  <= late_sum + 6'(late_vote);
      early_sum  <= '0;
      late_sum   <= '0;
    end else begin
      early_sum <= early_sum + 6'(early_vote);
      late_sum  <= late_sum + 6'(late_vote);
    end
  end

  // INTEGRAL PATH
  // The word sums are taken into clk_word registers first, so nothing but a wire
  // crosses from clk_2g.
  logic [5:0]          early_taken, late_taken;
  logic [FRACTION-1:0] accumulator;
  logic signed [1:0]   integral_request;
  logic signed [15:0]  next_frequency;
  logic signed [14:0]  sum;

  always_comb begin
    next_frequency = 16'(frequency);
    if (late_taken > early_taken) next_frequency = next_frequency - (16'sd1 <<< integral_shift);
    else if (early_taken > late_taken) next_frequency = next_frequency + (16'sd1 <<< integral_shift);
    if (next_frequency > 16'sd4095) next_frequency = 16'sd4095;
    if (next_frequency < -16'sd4095) next_frequency = -16'sd4095;
    sum = 15'($signed({3'b000, accumulator})) + 15'(frequency);
  end

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      early_taken      <= '0;
      late_taken       <= '0;
      frequency        <= '0;
      accumulator      <= '0;
      integral_request <= '0;
    end else begin
      early_taken <= early_word;
      late_taken  <= late_word;
      if (!run || hold) begin
        integral_request <= '0;
      end else begin
        frequency <= 14'(next_frequency);
        if (sum >= 15'sd4096) begin
          integral_request <= 2'sd1;
          accumulator      <= FRACTION'(sum - 15'sd4096);
        end else if (sum < 15'sd0) begin
          integral_request <= -2'sd1;
          accumulator      <= FRACTION'(sum + 15'sd4096);
        end else begin
          integral_request <= 2'sd0;
          accumulator      <= FRACTION'(sum);
        end
      end
    end
  end

  // LOCK DETECTOR
  // Locked when a window of 64 words holds enough votes and they balance within a quarter.
  logic [5:0]  window_words;
  logic [11:0] window_early, window_late, early_total, late_total, difference;

  always_comb begin
    early_total = window_early + 12'(early_taken);
    late_total  = window_late + 12'(late_taken);
    difference  = (early_total > late_total) ? early_total - late_total : late_total - early_total;
  end

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      window_words <= '0;
      window_early <= '0;
      window_late  <= '0;
      locked       <= 1'b0;
    end else if (!run || hold) begin
      window_words <= '0;
      window_early <= '0;
      window_late  <= '0;
      locked       <= 1'b0;
    end else begin
      if (window_words == 6'(LOCK_WORDS - 1)) begin
        locked       <= (13'(early_total) + 13'(late_total) >= 13'(LOCK_VOTES))
                        && ({difference, 2'b00} <= 14'(early_total) + 14'(late_total));
        window_early <= '0;
        window_late  <= '0;
      end else begin
        window_early <= early_total;
        window_late  <= late_total;
      end
      window_words <= window_words + 6'd1;
    end
  end

  // PROPORTIONAL PATH AND STEP LIMIT
  // Chunk votes that arrive while a step cools down are added up and decide the next
  // chance, so an edge sample reaches the code within the cool-down plus two cycles.
  // Integral requests wait in their own count. One is spent by a step of its own or by
  // cancelling a vote against it, and a step that the votes take its way leaves it
  // waiting. Both counts saturate at +-3.
  //
  // The decision and the code update share one clk_2g cycle, which leaves room for few
  // gates at the slow corner. So the gathered votes are kept as a thermometer
  // (gathered[k] is votes above k - 3), the sign of the waiting requests has flags of its
  // own, and every next count is worked out from registers and only picked by the
  // decision.
  logic [5:0]        gathered;
  logic signed [2:0] pending, request, pending_kept, pending_spent;
  logic              pending_up, pending_down;       // pending above or below zero
  logic [1:0]        cooldown;
  logic              free, armed;                    // no step for three cycles, and the loop runs
  logic              looping, votes_up, votes_down, against, spend, step_up, step_down;
  logic              manual_move, manual_up, manual_step_up, manual_step_down;

  function automatic logic signed [2:0] nudged(input logic signed [2:0] value, input logic signed [2:0] by);
    if (by > 0) return (value == 3'sd3) ? value : value + 3'sd1;
    if (by < 0) return (value == -3'sd3) ? value : value - 3'sd1;
    return value;
  endfunction

  assign looping = run && !hold;

  // the request of each word joins in the cycle before the word slot
  assign request = (phase[2] && looping) ? 3'(integral_request) : 3'sd0;

  // votes so far plus this chunk's, above or below zero
  assign votes_up   = gathered[4] || (gathered[3] && !chunk_late) || (gathered[2] && !gathered[3] && chunk_early);
  assign votes_down = !gathered[1] || (gathered[1] && !gathered[2] && !chunk_early)
                      || (gathered[2] && !gathered[3] && chunk_late);

  assign against   = (votes_up && pending_down) || (votes_down && pending_up);
  assign step_up   = manual_step_up || (armed && ((votes_up && !pending_down) || (!votes_down && !votes_up && pending_up)));
  assign step_down = manual_step_down || (armed && ((votes_down && !pending_up) || (!votes_down && !votes_up && pending_down)));
  assign spend     = armed && (pending_up || pending_down) && (against || (!votes_up && !votes_down));

  assign pending_kept  = nudged(pending, request);
  assign pending_spent = nudged(nudged(pending, pending_up ? -3'sd1 : 3'sd1), request);

  logic signed [2:0] next_pending;
  assign next_pending = !looping ? 3'sd0 : spend ? pending_spent : pending_kept;

  always_ff @(posedge clk_2g or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      gathered         <= 6'b000111;
      pending          <= '0;
      pending_up       <= 1'b0;
      pending_down     <= 1'b0;
      cooldown         <= '0;
      free             <= 1'b1;
      armed            <= 1'b0;
      manual_move      <= 1'b0;
      manual_up        <= 1'b0;
      manual_step_up   <= 1'b0;
      manual_step_down <= 1'b0;
    end else begin
      // the manual step of the next word slot, used only a word after any step
      manual_move      <= (manual_code != pi_data);
      manual_up        <= ((manual_code - pi_data) < 6'd32);
      manual_step_up   <= hold && phase[3] && manual_move && manual_up;
      manual_step_down <= hold && phase[3] && manual_move && !manual_up;

      pending      <= next_pending;
      pending_up   <= next_pending > 0;
      pending_down <= next_pending < 0;

      if (!looping || free) begin
        gathered <= 6'b000111;
        cooldown <= (step_up || step_down) ? 2'd3 : 2'd0;
        free     <= !(step_up || step_down);
        armed    <= !(step_up || step_down) && looping;
      end else begin
        if (chunk_early && !gathered[5]) gathered <= {gathered[4:0], 1'b1};
        if (chunk_late && gathered[0]) gathered <= {1'b0, gathered[5:1]};
        cooldown <= cooldown - 2'd1;
        free     <= (cooldown == 2'd1);
        armed    <= (cooldown == 2'd1) && looping;
      end
    end
  end

  // FOLLOWERS
  // The edge and monitor codes take every data step on the same edge, so their gaps to
  // their targets change only with the skew, the scan phase and their own corrections.
  // A correction moves one code in the word slot, on an edge without a data step. The
  // gap is registered in two steps and the correction in a third, so each correction is
  // worked out from the codes as they stood after the one before.
  logic [5:0] edge_spacing, mon_spacing, edge_gap, mon_gap;
  logic       edge_raise, edge_lower, mon_raise, mon_lower;

  always_ff @(posedge clk_2g or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      edge_spacing <= 6'd48;
      mon_spacing  <= '0;
      edge_gap     <= '0;
      mon_gap      <= '0;
      edge_raise   <= 1'b0;
      edge_lower   <= 1'b0;
      mon_raise    <= 1'b0;
      mon_lower    <= 1'b0;
    end else begin
      edge_spacing <= pi_data - pi_edge;
      mon_spacing  <= pi_data - pi_mon;
      edge_gap     <= edge_spacing + {1'b0, ~skew[4], skew[3:0]};    // 16 + skew
      mon_gap      <= mon_spacing + 6'(mon_phase);
      edge_raise   <= phase[0] && edge_gap != 6'd0 && edge_gap < 6'd32;
      edge_lower   <= phase[0] && edge_gap >= 6'd32;
      mon_raise    <= phase[0] && mon_gap != 6'd0 && mon_gap < 6'd32;
      mon_lower    <= phase[0] && mon_gap >= 6'd32;
    end
  end

  // CODE REGISTERS
  // Each code keeps its neighbours one up and one down in registers, so that a step
  // only picks among registers. Index 0 is the data code, 1 the edge code and 2 the
  // monitor code.
  logic [2:0][5:0] codes, ups, downs, grays;
  logic [2:0]      raise, lower;

  assign raise = {step_up || (!step_down && mon_raise), step_up || (!step_down && edge_raise), step_up};
  assign lower = {step_down || (!step_up && mon_lower), step_down || (!step_up && edge_lower), step_down};

  for (genvar k = 0; k < 3; k++) begin : code
    localparam logic [5:0] START = (k == 1) ? 6'd16 : 6'd0;

    always_ff @(posedge clk_2g or negedge rst_2g_n) begin
      if (!rst_2g_n) begin
        codes[k] <= START;
        ups[k]   <= START + 6'd1;
        downs[k] <= START - 6'd1;
        grays[k] <= START ^ (START >> 1);
      end else if (raise[k]) begin
        downs[k] <= codes[k];
        codes[k] <= ups[k];
        ups[k]   <= ups[k] + 6'd1;
        grays[k] <= ups[k] ^ (ups[k] >> 1);
      end else if (lower[k]) begin
        ups[k]   <= codes[k];
        codes[k] <= downs[k];
        downs[k] <= downs[k] - 6'd1;
        grays[k] <= downs[k] ^ (downs[k] >> 1);
      end
    end
  end

  assign {pi_mon, pi_edge, pi_data}                = codes;
  assign {pi_mon_gray, pi_edge_gray, pi_data_gray} = grays;

endmodule
