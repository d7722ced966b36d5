// Gearbox from 8-bit demux chunks at clk_2g to 32-bit words at clk_word.
module rx_gearbox (
  input  logic        clk_2g,
  input  logic        rst_2g_n,
  input  logic        rst_word_n,
  input  logic [7:0]  dout,
  input  logic [7:0]  eout,
  input  logic [3:0]  mout,
  output logic        clk_word,
  output logic [3:0]  phase,        // one-hot place in its word of the chunk now in data_chunk
  output logic [7:0]  data_chunk,
  output logic [7:0]  edge_chunk,
  output logic [31:0] data_word,
  output logic [31:0] edge_word,
  output logic [15:0] mon_word
);

  logic [3:0]  mon_chunk;
  logic [23:0] data_slots, edge_slots;
  logic [11:0] mon_slots;
  logic [31:0] data_hold, edge_hold;
  logic [15:0] mon_hold;
  logic        word_clock;

  // INPUT CHUNKS AND SLOTS
  always_ff @(posedge clk_2g or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      phase      <= 4'b1000;
      word_clock <= 1'b0;
      data_chunk <= '0;
      edge_chunk <= '0;
      mon_chunk  <= '0;
      data_slots <= '0;
      edge_slots <= '0;
      mon_slots  <= '0;
      data_hold  <= '0;
      edge_hold  <= '0;
      mon_hold   <= '0;
    end else begin
      data_chunk <= dout;
      edge_chunk <= eout;
      mon_chunk  <= mout;
      phase      <= {phase[2:0], phase[3]};

      // clk_word rises two cycles after the hold registers load, so they are stable
      // for a whole clk_2g period on both sides of its edge
      word_clock <= phase[1] || phase[2];

      if (phase[0]) begin
        data_slots[7:0] <= data_chunk;
        edge_slots[7:0] <= edge_chunk;
        mon_slots[3:0]  <= mon_chunk;
      end
      if (phase[1]) begin
        data_slots[15:8] <= data_chunk;
        edge_slots[15:8] <= edge_chunk;
        mon_slots[7:4]   <= mon_chunk;
      end
      if (phase[2]) begin
        data_slots[23:16] <= data_chunk;
        edge_slots[23:16] <= edge_chunk;
        mon_slots[11:8]   <= mon_chunk;
      end
      if (phase[3]) begin
        data_hold <= {data_chunk, data_slots};
        edge_hold <= {edge_chunk, edge_slots};
        mon_hold  <= {mon_chunk, mon_slots};
      end
    end
  end

  // WORD CLOCK
  // Synthesis puts a cell between the divider register and the word clock tree, so that the
  // generated clock is defined on a gate. The clock tree builder fails on one defined on the
  // register's own output.
`ifdef SYNTHESIS
  rx_clock_buffer word_clock_buffer (.in(word_clock), .out(clk_word));
`else
  assign clk_word = word_clock;
`endif

  // WORD REGISTERS
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      data_word <= '0;
      edge_word <= '0;
      mon_word  <= '0;
    end else begin
      data_word <= data_hold;
      edge_word <= edge_hold;
      mon_word  <= mon_hold;
    end
  end

endmodule
