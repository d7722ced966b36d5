// Offset calibration under cal_en: the gain-stage trim, then every slicer's threshold trim.
module rx_offset_cal (
  input  logic               clk_word,
  input  logic               rst_word_n,
  input  logic               start,
  input  logic [7:0]         dwell_words,      // words from a code leaving rx_core to counting
  input  logic [7:0]         count_words,      // words counted at each code, at least 1
  input  logic [31:0]        data_word,
  input  logic [31:0]        edge_word,
  input  logic [15:0]        mon_word,
  output logic               busy,
  output logic               done,
  output logic               cal_en,
  output logic               cal_sign,
  output logic [1:0]         sel_force,
  output logic signed [6:0]  search_fe,        // codes to drive while busy
  output logic signed [6:0]  search_dp0, search_dn0, search_dp1, search_dn1,
  output logic signed [6:0]  search_e0, search_e1, search_mon,
  output logic signed [6:0]  fe_trim,          // results
  output logic signed [6:0]  trim_dp0, trim_dn0, trim_dp1, trim_dn1,
  output logic signed [6:0]  trim_e0, trim_e1, trim_mon,
  output logic [7:0]         flags             // fe, dp0, dn0, dp1, dn1, e0, e1, mon
);

  // Passes: the gain-stage trim against dp0, then against dp1, then dp0, dp1, e0, e1
  // and mon together under sel_force 11, then dn0 and dn1 under sel_force 10.
  localparam logic [1:0] PASS_FE_EVEN = 2'd0;
  localparam logic [1:0] PASS_FE_ODD  = 2'd1;
  localparam logic [1:0] PASS_UPPER   = 2'd2;
  localparam logic [1:0] PASS_LOWER   = 2'd3;
  localparam int LANES = 5;              // even data, odd data, even edge, odd edge, monitor
  localparam logic signed [7:0] LOWEST  = -8'sd63;
  localparam logic signed [7:0] HIGHEST = 8'sd64;   // stands for no crossing within the DAC range

  typedef enum logic [2:0] {IDLE, DWELL, COUNT, DECIDE, RECORD, FINISH} state_t;
  state_t state;

  logic [1:0]             pass;
  logic                   upper_crossing;    // searching the 75 % crossing, else the 25 % one
  logic [2:0]             search_step;
  logic [8:0]             timer;
  logic [LANES-1:0][7:0]  low, high;         // signed codes, searched between them
  logic [LANES-1:0][12:0] ones;
  logic [LANES-1:0][9:0]  sums;              // signed, both crossings at both signs
  logic [LANES-1:0]       missed;
  logic signed [9:0]      fe_even_sum;
  logic                   fe_even_missed;

  // LANE BITS
  logic [15:0] data_even, data_odd, edge_even, edge_odd;

  for (genvar k = 0; k < 16; k++) begin : split
    assign data_even[k] = data_word[2*k];
    assign data_odd[k]  = data_word[2*k+1];
    assign edge_even[k] = edge_word[2*k];
    assign edge_odd[k]  = edge_word[2*k+1];
  end

  function automatic logic [4:0] popcount16(input logic [15:0] value);
    logic [15:0] pairs, nibbles, bytes;
    pairs   = (value & 16'h5555) + ((value >> 1) & 16'h5555);
    nibbles = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
    bytes   = (nibbles & 16'h0F0F) + ((nibbles >> 4) & 16'h0F0F);
    return 5'(bytes[7:0] + bytes[15:8]);
  endfunction

  // the ones of each word are registered before they are added, a word behind
  logic [LANES-1:0][4:0] word_ones;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      word_ones <= '0;
    end else begin
      word_ones[0] <= popcount16(data_even);
      word_ones[1] <= popcount16(data_odd);
      word_ones[2] <= popcount16(edge_even);
      word_ones[3] <= popcount16(edge_odd);
      word_ones[4] <= popcount16(mon_word);
    end
  end

  function automatic logic signed [6:0] clamp(input logic signed [9:0] value);
    return (value > 10'sd63) ? 7'sd63 : (value < -10'sd63) ? -7'sd63 : 7'(value);
  endfunction

  // PROBES
  logic [LANES-1:0]      active;
  logic [LANES-1:0][6:0] probe;              // signed

  always_comb begin
    case (pass)
      PASS_FE_EVEN: active = 5'b00001;
      PASS_FE_ODD:  active = 5'b00010;
      PASS_UPPER:   active = 5'b11111;
      default:      active = 5'b00011;
    endcase
  end

  for (genvar k = 0; k < LANES; k++) begin : probes
    logic signed [8:0] total;
    assign total    = $signed(low[k]) + $signed(high[k]);
    assign probe[k] = 7'(total >>> 1);
  end

  // the gain-stage code is searched negated, so that ones fall as the probe rises
  assign search_fe  = (pass == PASS_FE_EVEN) ? -$signed(probe[0]) :
                      (pass == PASS_FE_ODD)  ? -$signed(probe[1]) : fe_trim;
  assign search_dp0 = (pass == PASS_UPPER) ? probe[0] : (pass == PASS_LOWER) ? trim_dp0 : 7'sd0;
  assign search_dp1 = (pass == PASS_UPPER) ? probe[1] : (pass == PASS_LOWER) ? trim_dp1 : 7'sd0;
  assign search_dn0 = (pass == PASS_LOWER) ? probe[0] : 7'sd0;
  assign search_dn1 = (pass == PASS_LOWER) ? probe[1] : 7'sd0;
  assign search_e0  = (pass == PASS_UPPER) ? probe[2] : trim_e0;
  assign search_e1  = (pass == PASS_UPPER) ? probe[3] : trim_e1;
  assign search_mon = (pass == PASS_UPPER) ? probe[4] : trim_mon;

  // A probe passes when its ones are at most 75 % (or 25 %) of the bits counted.
  logic [12:0]           limit;
  logic                  last_word;
  logic [LANES-1:0][7:0] next_low, next_high;

  assign last_word = (timer + 9'd1 >= 9'(count_words));

  for (genvar k = 0; k < LANES; k++) begin : steps
    logic passes;
    assign passes       = (ones[k] <= limit);
    assign next_low[k]  = passes ? low[k] : 8'($signed(probe[k])) + 8'd1;
    assign next_high[k] = passes ? 8'($signed(probe[k])) : high[k];
  end

  // SEARCH
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      state          <= IDLE;
      busy           <= 1'b0;
      done           <= 1'b0;
      cal_en         <= 1'b0;
      cal_sign       <= 1'b0;
      sel_force      <= 2'b00;
      pass           <= PASS_FE_EVEN;
      upper_crossing <= 1'b1;
      search_step    <= '0;
      timer          <= '0;
      missed         <= '0;
      fe_even_sum    <= '0;
      fe_even_missed <= 1'b0;
      fe_trim        <= '0;
      trim_dp0 <= '0; trim_dn0 <= '0; trim_dp1 <= '0; trim_dn1 <= '0;
      trim_e0  <= '0; trim_e1  <= '0; trim_mon <= '0;
      flags          <= '0;
      low            <= {LANES{LOWEST}};
      high           <= {LANES{HIGHEST}};
      ones           <= '0;
      sums           <= '0;
      limit          <= '0;
    end else begin
      limit <= upper_crossing ? 13'(count_words) * 13'd12 : 13'(count_words) * 13'd4;
      case (state)
        IDLE: begin
          if (start) begin
            state          <= DWELL;
            busy           <= 1'b1;
            done           <= 1'b0;
            cal_en         <= 1'b1;
            cal_sign       <= 1'b0;
            sel_force      <= 2'b11;
            pass           <= PASS_FE_EVEN;
            upper_crossing <= 1'b1;
            search_step    <= '0;
            timer          <= '0;
            missed         <= '0;
            fe_trim        <= '0;
            flags          <= '0;
            low            <= {LANES{LOWEST}};
            high           <= {LANES{HIGHEST}};
            sums           <= '0;
          end
        end

        DWELL: begin
          ones <= '0;
          if (timer > 9'(dwell_words)) begin
            state <= COUNT;
            timer <= '0;
          end else begin
            timer <= timer + 9'd1;
          end
        end

        COUNT: begin
          timer <= timer + 9'd1;
          for (int k = 0; k < LANES; k++) ones[k] <= ones[k] + 13'(word_ones[k]);
          if (last_word) state <= DECIDE;
        end

        DECIDE: begin
          // one binary search step on every lane
          low   <= next_low;
          high  <= next_high;
          timer <= '0;
          if (search_step == 3'd6) begin
            state       <= RECORD;
            search_step <= '0;
          end else begin
            state       <= DWELL;
            search_step <= search_step + 3'd1;
          end
        end

        RECORD: begin
          // low is the first code that passes
          for (int k = 0; k < LANES; k++) begin
            if (active[k]) begin
              sums[k] <= sums[k] + 10'($signed(low[k]));
              if (low[k] == (upper_crossing ? LOWEST : HIGHEST)) missed[k] <= 1'b1;
            end
          end
          low            <= {LANES{LOWEST}};
          high           <= {LANES{HIGHEST}};
          upper_crossing <= !upper_crossing;
          state          <= DWELL;
          if (!upper_crossing) begin
            cal_sign <= !cal_sign;
            if (cal_sign) state <= FINISH;
          end
        end

        default: begin
          // Each crossing lies about half a code below the first code that passes, so the
          // mean of four is (sum - 2) / 4, and rounding it gives sum >>> 2. The gain-stage
          // trim takes eight crossings, two slicers at both signs, and sum >>> 3.
          state <= DWELL;
          sums <= '0;
          missed <= '0;
          case (pass)
            PASS_FE_EVEN: begin
              fe_even_sum    <= $signed(sums[0]);
              fe_even_missed <= missed[0];
              pass           <= PASS_FE_ODD;
            end
            PASS_FE_ODD: begin
              fe_trim   <= -clamp(10'((11'(fe_even_sum) + 11'($signed(sums[1]))) >>> 3));
              flags[0]  <= fe_even_missed || missed[1];
              pass      <= PASS_UPPER;
            end
            PASS_UPPER: begin
              trim_dp0  <= clamp($signed(sums[0]) >>> 2);
              trim_dp1  <= clamp($signed(sums[1]) >>> 2);
              trim_e0   <= clamp($signed(sums[2]) >>> 2);
              trim_e1   <= clamp($signed(sums[3]) >>> 2);
              trim_mon  <= clamp($signed(sums[4]) >>> 2);
              flags[1]  <= missed[0];
              flags[3]  <= missed[1];
              flags[5]  <= missed[2];
              flags[6]  <= missed[3];
              flags[7]  <= missed[4];
              pass      <= PASS_LOWER;
              sel_force <= 2'b10;
            end
            default: begin
              trim_dn0  <= clamp($signed(sums[0]) >>> 2);
              trim_dn1  <= clamp($signed(sums[1]) >>> 2);
              flags[2]  <= missed[0];
              flags[4]  <= missed[1];
              state     <= IDLE;
              busy      <= 1'b0;
              done      <= 1'b1;
              cal_en    <= 1'b0;
              sel_force <= 2'b00;
            end
          endcase
        end
      endcase
    end
  end

endmodule
