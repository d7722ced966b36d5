// Receiver lane logic between the demux and the word interface.
module rx_core (
  input  logic        clk_2g,
  input  logic        rst_n,
  input  logic [7:0]  dout,
  input  logic [7:0]  eout,
  input  logic [3:0]  mout,
  output logic [2:0]  ctle_code,
  output logic [3:0]  h2_code,
  output logic [6:0]  thr_dp0, thr_dn0, thr_dp1, thr_dn1, thr_e0, thr_e1, thr_mon,
  output logic [6:0]  fe_trim,
  output logic [5:0]  pi_data, pi_edge, pi_mon,
  output logic        cal_en, cal_sign, mon_edge,
  output logic [1:0]  sel_force,
  output logic        clk_word,
  output logic [31:0] word,
  output logic        ready,
  input  logic        reg_write,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);

  // RESETS
  // rst_n clears every register at once and is released by two flip-flops in each domain.
  logic [1:0] rst_2g_sync, rst_word_sync;
  logic       rst_2g_n, rst_word_n;

  always_ff @(posedge clk_2g or negedge rst_n) begin
    if (!rst_n) rst_2g_sync <= 2'b00;
    else rst_2g_sync <= {rst_2g_sync[0], 1'b1};
  end
  assign rst_2g_n = rst_2g_sync[1];

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) rst_word_sync <= 2'b00;
    else rst_word_sync <= {rst_word_sync[0], rst_2g_n};
  end
  assign rst_word_n = rst_word_sync[1];

  // GEARBOX
  logic [3:0]  phase;
  logic [7:0]  data_chunk, edge_chunk;
  logic [31:0] edge_word;
  logic [15:0] mon_word;

  rx_gearbox gearbox (
    .clk_2g, .rst_2g_n, .rst_word_n, .dout, .eout, .mout, .clk_word, .phase,
    .data_chunk, .edge_chunk, .data_word(word), .edge_word, .mon_word
  );

  // REGISTERS
  logic               restart, clear_counters, prbs_resync_write, scan_start, cdr_hold, skip_calibration;
  logic               prbs31, loopback;
  logic [5:0]         h1_code, manual_code;
  logic signed [4:0]  skew;
  logic [2:0]         integral_shift;
  logic [7:0]         dwell_words, cal_words, timeout_blocks;
  logic signed [5:0]  scan_phase, mon_phase;
  logic signed [6:0]  scan_offset, mon_offset;
  logic [11:0]        scan_words;
  logic signed [3:0]  scan_align;
  logic [9:0]         bias_words;

  logic [2:0]         state, timeout_state;
  logic               timed_out, cal_start, cdr_run, prbs_resync_seq, cdr_locked, prbs_locked;
  logic               cal_busy, cal_done, scan_busy, scan_done;
  logic [7:0]         cal_flags;
  logic signed [6:0]  search_fe, search_dp0, search_dn0, search_dp1, search_dn1, search_e0, search_e1, search_mon;
  logic signed [6:0]  trim_fe, trim_dp0, trim_dn0, trim_dp1, trim_dn1, trim_e0, trim_e1, trim_mon;
  logic [5:0]         pi_data_binary, pi_edge_binary, pi_mon_binary;
  logic [17:0]        pi_codes_taken;
  logic signed [13:0] frequency;
  logic [31:0]        errors, bits, generated;
  logic [15:0]        disagree_after0, disagree_after1, compared_after0, compared_after1;

  rx_regs regs (
    .clk_word, .rst_word_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .restart, .clear_counters, .prbs_resync(prbs_resync_write), .scan_start, .cdr_hold, .skip_calibration,
    .prbs31, .loopback, .mon_edge, .ctle_code, .h1_code, .h2_code, .skew, .manual_code, .integral_shift,
    .dwell_words, .cal_words, .scan_phase, .scan_offset, .scan_words, .scan_align, .bias_words, .timeout_blocks,
    .state, .ready, .timed_out, .timeout_state, .cal_done, .cdr_locked, .prbs_locked, .scan_done, .scan_busy,
    .cal_flags, .fe_trim(trim_fe), .trim_dp0, .trim_dn0, .trim_dp1, .trim_dn1, .trim_e0, .trim_e1, .trim_mon,
    .pi_data(pi_codes_taken[5:0]), .pi_edge(pi_codes_taken[11:6]), .pi_mon(pi_codes_taken[17:12]), .mon_phase,
    .frequency,
    .errors, .bits, .disagree_after0, .disagree_after1, .compared_after0, .compared_after1
  );

  // SEQUENCER
  rx_seq seq (
    .clk_word, .rst_word_n, .restart, .skip_calibration, .bias_words, .timeout_blocks,
    .cal_done, .cdr_locked, .prbs_locked, .state, .ready, .cal_start, .cdr_run,
    .prbs_resync(prbs_resync_seq), .timed_out, .timeout_state
  );

  // OFFSET CALIBRATION
  rx_offset_cal offset_cal (
    .clk_word, .rst_word_n, .start(cal_start), .dwell_words, .count_words(cal_words),
    .data_word(word), .edge_word, .mon_word, .busy(cal_busy), .done(cal_done),
    .cal_en, .cal_sign, .sel_force,
    .search_fe, .search_dp0, .search_dn0, .search_dp1, .search_dn1, .search_e0, .search_e1, .search_mon,
    .fe_trim(trim_fe), .trim_dp0, .trim_dn0, .trim_dp1, .trim_dn1, .trim_e0, .trim_e1, .trim_mon,
    .flags(cal_flags)
  );

  // CDR
  rx_cdr cdr (
    .clk_2g, .rst_2g_n, .clk_word, .rst_word_n, .phase, .dout, .eout,
    .last_data(data_chunk[7]), .last_edge(edge_chunk[7]),
    .run(cdr_run), .hold(cdr_hold), .manual_code, .skew, .mon_phase, .integral_shift,
    .pi_data(pi_data_binary), .pi_edge(pi_edge_binary), .pi_mon(pi_mon_binary),
    .pi_data_gray(pi_data), .pi_edge_gray(pi_edge), .pi_mon_gray(pi_mon),
    .frequency, .locked(cdr_locked)
  );

  // the codes reach the register file through clk_word flip-flops, with no logic on the way
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) pi_codes_taken <= {6'd0, 6'd16, 6'd0};
    else pi_codes_taken <= {pi_mon_binary, pi_edge_binary, pi_data_binary};
  end

  // PRBS
  rx_prbs prbs (
    .clk_word, .rst_word_n, .order31(prbs31), .loopback, .resync(prbs_resync_write || prbs_resync_seq),
    .clear(clear_counters), .data_word(word), .generated, .locked(prbs_locked), .errors, .bits
  );

  // EYE SCAN
  rx_eyescan eyescan (
    .clk_word, .rst_word_n, .start(scan_start), .target_phase(scan_phase), .target_offset(scan_offset),
    .align(scan_align), .dwell_words, .count_words(scan_words), .data_word(word), .mon_word,
    .mon_phase, .mon_offset, .busy(scan_busy), .done(scan_done),
    .disagree_after0, .disagree_after1, .compared_after0, .compared_after1
  );

  // THRESHOLDS
  // Mission thresholds are h1 or the scan offset plus each slicer's trim, saturated at
  // +-63 and sent in sign-magnitude.
  function automatic logic [6:0] sign_magnitude(input logic signed [8:0] value);
    logic signed [8:0] limited;
    limited = (value > 9'sd63) ? 9'sd63 : (value < -9'sd63) ? -9'sd63 : value;
    return limited[8] ? {1'b1, 6'(-limited)} : {1'b0, limited[5:0]};
  endfunction

  logic signed [8:0] h1;
  assign h1 = 9'($signed({1'b0, h1_code}));

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      thr_dp0 <= '0;
      thr_dn0 <= '0;
      thr_dp1 <= '0;
      thr_dn1 <= '0;
      thr_e0  <= '0;
      thr_e1  <= '0;
      thr_mon <= '0;
      fe_trim <= '0;
    end else if (cal_busy) begin
      thr_dp0 <= sign_magnitude(9'(search_dp0));
      thr_dn0 <= sign_magnitude(9'(search_dn0));
      thr_dp1 <= sign_magnitude(9'(search_dp1));
      thr_dn1 <= sign_magnitude(9'(search_dn1));
      thr_e0  <= sign_magnitude(9'(search_e0));
      thr_e1  <= sign_magnitude(9'(search_e1));
      thr_mon <= sign_magnitude(9'(search_mon));
      fe_trim <= sign_magnitude(9'(search_fe));
    end else begin
      thr_dp0 <= sign_magnitude(h1 + 9'(trim_dp0));
      thr_dn0 <= sign_magnitude(-h1 + 9'(trim_dn0));
      thr_dp1 <= sign_magnitude(h1 + 9'(trim_dp1));
      thr_dn1 <= sign_magnitude(-h1 + 9'(trim_dn1));
      thr_e0  <= sign_magnitude(9'(trim_e0));
      thr_e1  <= sign_magnitude(9'(trim_e1));
      thr_mon <= sign_magnitude(9'(mon_offset) + 9'(trim_mon));
      fe_trim <= sign_magnitude(9'(trim_fe));
    end
  end

endmodule
