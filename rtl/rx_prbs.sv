// PRBS7 and PRBS31 generator and self-synchronising checker on 32-bit words, bit 0 first.
module rx_prbs (
  input  logic        clk_word,
  input  logic        rst_word_n,
  input  logic        order31,          // PRBS31, else PRBS7
  input  logic        loopback,         // check the generator's own words
  input  logic        resync,
  input  logic        clear,
  input  logic [31:0] data_word,
  output logic [31:0] generated,
  output logic        locked,
  output logic [31:0] errors,
  output logic [31:0] bits
);

  localparam int LOCK_WORDS = 4;        // clean words in a row before the checker runs free

  // Bit n of a sequence is s[n-7] ^ s[n-6] (PRBS7) or s[n-31] ^ s[n-28] (PRBS31).
  // history holds the last 31 bits, the latest in bit 30. The new bits are made in
  // slices that reach back no further than the nearer tap.
  function automatic logic [31:0] continued(input logic [30:0] history, input logic long);
    logic [62:0] s;
    s = {32'd0, history};
    if (long) begin
      s[58:31] = s[27:0] ^ s[30:3];
      s[62:59] = s[31:28] ^ s[34:31];
    end else begin
      s[36:31] = s[29:24] ^ s[30:25];
      s[42:37] = s[35:30] ^ s[36:31];
      s[48:43] = s[41:36] ^ s[42:37];
      s[54:49] = s[47:42] ^ s[48:43];
      s[60:55] = s[53:48] ^ s[54:49];
      s[62:61] = s[55:54] ^ s[56:55];
    end
    return s[62:31];
  endfunction

  function automatic logic [31:0] predicted(input logic [30:0] history, input logic [31:0] received,
                                            input logic long);
    logic [62:0] s;
    s = {received, history};
    return long ? (s[31:0] ^ s[34:3]) : (s[55:24] ^ s[56:25]);
  endfunction

  function automatic logic [5:0] popcount32(input logic [31:0] value);
    logic [31:0] pairs, nibbles, bytes;
    pairs   = (value & 32'h5555_5555) + ((value >> 1) & 32'h5555_5555);
    nibbles = (pairs & 32'h3333_3333) + ((pairs >> 2) & 32'h3333_3333);
    bytes   = (nibbles & 32'h0F0F_0F0F) + ((nibbles >> 4) & 32'h0F0F_0F0F);
    return 6'(bytes[7:0] + bytes[15:8] + bytes[23:16] + bytes[31:24]);
  endfunction

  // GENERATOR
  logic [30:0] generator_history;
  logic [31:0] generator_next;

  assign generator_next = continued(generator_history, order31);

  // the generator starts again from the all-ones state at every resync
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      generator_history <= '1;
      generated         <= '0;
    end else if (resync) begin
      generator_history <= '1;
    end else begin
      generated         <= generator_next;
      generator_history <= generator_next[31:1];
    end
  end

  // CHECKER
  logic [31:0] received, expected, mismatch;
  logic [30:0] history;
  logic [2:0]  clean_words;
  logic        order_seen, counted;
  logic [5:0]  word_errors;

  assign received = loopback ? generated : data_word;
  assign expected = locked ? continued(history, order31) : predicted(history, received, order31);
  assign mismatch = received ^ expected;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      history     <= '0;
      clean_words <= '0;
      locked      <= 1'b0;
      order_seen  <= 1'b0;
      counted     <= 1'b0;
      word_errors <= '0;
    end else begin
      order_seen  <= order31;
      counted     <= 1'b0;
      word_errors <= '0;
      if (resync || order_seen != order31) begin
        locked      <= 1'b0;
        clean_words <= '0;
        history     <= received[31:1];
      end else if (!locked) begin
        // self-synchronising: every prediction comes from received bits
        history <= received[31:1];
        if (mismatch != '0) begin
          clean_words <= '0;
        end else if (clean_words == 3'(LOCK_WORDS - 1)) begin
          locked <= 1'b1;
        end else begin
          clean_words <= clean_words + 3'd1;
        end
      end else begin
        // free running: a flipped bit counts once and does not enter the history
        history     <= expected[31:1];
        counted     <= 1'b1;
        word_errors <= popcount32(mismatch);
      end
    end
  end

  // COUNTERS
  // A word's errors are added a word after it is checked. The counters start from zero
  // at lock and at a clear, which also drops a word still on its way.
  logic locking;
  assign locking = !locked && !resync && order_seen == order31 && mismatch == '0
                   && clean_words == 3'(LOCK_WORDS - 1);

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      errors <= '0;
      bits   <= '0;
    end else if (clear || locking) begin
      errors <= '0;
      bits   <= '0;
    end else if (counted) begin
      // both stop a word short of the top rather than wrap
      if (!(&errors[31:6])) errors <= errors + 32'(word_errors);
      if (!(&bits[31:6])) bits <= bits + 32'd32;
    end
  end

endmodule
