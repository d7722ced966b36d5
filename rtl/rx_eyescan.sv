// Eye scan: moves the monitor phase and offset to a point and counts monitor/data disagreements there.
module rx_eyescan (
  input  logic               clk_word,
  input  logic               rst_word_n,
  input  logic               start,
  input  logic signed [5:0]  target_phase,   // monitor code less the data code
  input  logic signed [6:0]  target_offset,  // monitor threshold less its trim
  input  logic signed [3:0]  align,          // data bit matched to monitor bit k is 2k + align
  input  logic [7:0]         dwell_words,
  input  logic [11:0]        count_words,
  input  logic [31:0]        data_word,
  input  logic [15:0]        mon_word,
  output logic signed [5:0]  mon_phase,
  output logic signed [6:0]  mon_offset,
  output logic               busy,
  output logic               done,
  output logic [15:0]        disagree_after0,
  output logic [15:0]        disagree_after1,
  output logic [15:0]        compared_after0,
  output logic [15:0]        compared_after1
);

  typedef enum logic [1:0] {IDLE, MOVE, DWELL, COUNT} state_t;
  state_t state;

  logic [11:0] timer;

  // MATCHING DATA BITS
  // The monitor word is taken one word late, so that data bits from the word before and
  // the word after it are at hand for either sign of align. The counts of each word are
  // registered before they are added, so counting runs a word behind the comparison.
  logic [31:0] data_previous, data_before;
  logic [15:0] mon_previous;
  logic [95:0] stream;
  logic [32:0] window;
  logic [15:0] matched, previous_bit, disagree;
  logic [6:0]  shift;
  logic [4:0]  word_disagree0, word_disagree1, word_compared0, word_compared1;

  assign stream = {data_word, data_previous, data_before};
  assign window = 33'(stream >> shift);

  for (genvar k = 0; k < 16; k++) begin : split
    assign previous_bit[k] = window[2*k];
    assign matched[k]      = window[2*k+1];
  end
  assign disagree = mon_previous ^ matched;

  function automatic logic [4:0] popcount16(input logic [15:0] value);
    logic [15:0] pairs, nibbles, bytes;
    pairs   = (value & 16'h5555) + ((value >> 1) & 16'h5555);
    nibbles = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
    bytes   = (nibbles & 16'h0F0F) + ((nibbles >> 4) & 16'h0F0F);
    return 5'(bytes[7:0] + bytes[15:8]);
  endfunction

  function automatic logic [15:0] saturated(input logic [15:0] count, input logic [4:0] more);
    logic [16:0] total;
    total = 17'(count) + 17'(more);
    return total[16] ? 16'hFFFF : total[15:0];
  endfunction

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      data_previous  <= '0;
      data_before    <= '0;
      mon_previous   <= '0;
      shift          <= 7'd31;
      word_disagree0 <= '0;
      word_disagree1 <= '0;
      word_compared0 <= '0;
      word_compared1 <= '0;
    end else begin
      data_previous  <= data_word;
      data_before    <= data_previous;
      mon_previous   <= mon_word;
      shift          <= 7'd31 + 7'($signed(align));
      word_disagree0 <= popcount16(disagree & ~previous_bit);
      word_disagree1 <= popcount16(disagree & previous_bit);
      word_compared0 <= popcount16(~previous_bit);
      word_compared1 <= popcount16(previous_bit);
    end
  end

  // POINT SEQUENCE
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      state           <= IDLE;
      timer           <= '0;
      mon_phase       <= '0;
      mon_offset      <= '0;
      busy            <= 1'b0;
      done            <= 1'b0;
      disagree_after0 <= '0;
      disagree_after1 <= '0;
      compared_after0 <= '0;
      compared_after1 <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state      <= MOVE;
            busy       <= 1'b1;
            done       <= 1'b0;
            mon_offset <= target_offset;
          end
        end

        MOVE: begin
          // one code a word, the way the monitor interpolator follows
          timer <= '0;
          if (mon_phase == target_phase) state <= DWELL;
          else if (mon_phase < target_phase) mon_phase <= mon_phase + 6'sd1;
          else mon_phase <= mon_phase - 6'sd1;
        end

        DWELL: begin
          disagree_after0 <= '0;
          disagree_after1 <= '0;
          compared_after0 <= '0;
          compared_after1 <= '0;
          if (timer >= 12'(dwell_words) + 12'd1) begin
            state <= COUNT;
            timer <= '0;
          end else begin
            timer <= timer + 12'd1;
          end
        end

        default: begin
          disagree_after0 <= saturated(disagree_after0, word_disagree0);
          disagree_after1 <= saturated(disagree_after1, word_disagree1);
          compared_after0 <= saturated(compared_after0, word_compared0);
          compared_after1 <= saturated(compared_after1, word_compared1);
          timer <= timer + 12'd1;
          if (timer + 12'd1 >= count_words) begin
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
          end
        end
      endcase
    end
  end

endmodule
