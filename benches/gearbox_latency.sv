// Register stages of rx_gearbox from a chunk's capture on clk_2g to the word register that holds it.
`timescale 1ps/1ps
module gearbox_latency;

  localparam int PERIOD_PS = 500;
  localparam int DEMUX_DELAY_PS = 30;     // dout changes this long after the fall of clk_2g
  localparam int CHUNKS = 64;

  logic        clk_2g = 1'b0;
  logic        rst_2g_n = 1'b0;
  logic        rst_word_n = 1'b0;
  logic [7:0]  dout = '0;
  logic        clk_word;
  logic [3:0]  phase;
  logic [7:0]  data_chunk, edge_chunk;
  logic [31:0] data_word, edge_word;
  logic [15:0] mon_word;

  rx_gearbox gearbox (
    .clk_2g, .rst_2g_n, .rst_word_n, .dout, .eout(8'h00), .mout(4'h0), .clk_word, .phase,
    .data_chunk, .edge_chunk, .data_word, .edge_word, .mon_word
  );

  always #(PERIOD_PS / 2) clk_2g = ~clk_2g;

  // CHUNKS
  // Chunk c carries the value c + 1, so every chunk in a word is known by its value.
  time captured [1:CHUNKS];
  int  sent = 0;

  always @(negedge clk_2g) begin
    if (rst_2g_n && sent < CHUNKS) begin
      sent <= sent + 1;
      dout <= #(DEMUX_DELAY_PS) 8'(sent + 1);
    end
  end

  always @(posedge clk_2g) begin
    if (dout != 0 && captured[dout] == 0) captured[dout] = $time;
  end

  // WORDS
  time worst = 0;
  int  position_worst = -1;
  int  seen = 0;
  int  value;

  always @(data_word) begin
    for (int position = 0; position < 4; position++) begin
      value = int'(data_word[8 * position +: 8]);
      if (value != 0) begin
        if (captured[value] == 0) begin
          $display("gearbox_latency: chunk %0d reached the word register before its capture", value);
          $fatal(1);
        end
        if ($time - captured[value] > worst) begin
          worst = $time - captured[value];
          position_worst = position;
        end
        seen++;
      end
    end
  end

  initial begin
    for (int c = 1; c <= CHUNKS; c++) captured[c] = 0;
    #(3 * PERIOD_PS + 10) rst_2g_n = 1'b1;
    #(8 * PERIOD_PS) rst_word_n = 1'b1;
    #((CHUNKS + 16) * PERIOD_PS);
    if (seen < CHUNKS / 2) begin
      $display("gearbox_latency: only %0d chunks reached the word register", seen);
      $fatal(1);
    end
    $display("gearbox_chunks_seen = %0d", seen);
    $display("gearbox_worst_position = %0d", position_worst);
    $display("gearbox_capture_to_word_ps = %0d", worst);
    $finish;
  end

endmodule
