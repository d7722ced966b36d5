// Register file on clk_word: lane settings, calibration and scan controls, status and counters.
module rx_regs (
  input  logic               clk_word,
  input  logic               rst_word_n,
  input  logic               reg_write,
  input  logic [5:0]         reg_addr,
  input  logic [15:0]        reg_wdata,
  output logic [15:0]        reg_rdata,

  // settings
  output logic               restart,
  output logic               clear_counters,
  output logic               prbs_resync,
  output logic               scan_start,
  output logic               cdr_hold,
  output logic               skip_calibration,
  output logic               prbs31,
  output logic               loopback,
  output logic               mon_edge,
  output logic [2:0]         ctle_code,
  output logic [5:0]         h1_code,
  output logic [3:0]         h2_code,
  output logic signed [4:0]  skew,
  output logic [5:0]         manual_code,
  output logic [2:0]         integral_shift,
  output logic [7:0]         dwell_words,
  output logic [7:0]         cal_words,
  output logic signed [5:0]  scan_phase,
  output logic signed [6:0]  scan_offset,
  output logic [11:0]        scan_words,
  output logic signed [3:0]  scan_align,
  output logic [9:0]         bias_words,
  output logic [7:0]         timeout_blocks,

  // status
  input  logic [2:0]         state,
  input  logic               ready,
  input  logic               timed_out,
  input  logic [2:0]         timeout_state,
  input  logic               cal_done,
  input  logic               cdr_locked,
  input  logic               prbs_locked,
  input  logic               scan_done,
  input  logic               scan_busy,
  input  logic [7:0]         cal_flags,
  input  logic signed [6:0]  fe_trim,
  input  logic signed [6:0]  trim_dp0, trim_dn0, trim_dp1, trim_dn1, trim_e0, trim_e1, trim_mon,
  input  logic [5:0]         pi_data,
  input  logic [5:0]         pi_edge,
  input  logic [5:0]         pi_mon,
  input  logic signed [5:0]  mon_phase,
  input  logic signed [13:0] frequency,
  input  logic [31:0]        errors,
  input  logic [31:0]        bits,
  input  logic [15:0]        disagree_after0,
  input  logic [15:0]        disagree_after1,
  input  logic [15:0]        compared_after0,
  input  logic [15:0]        compared_after1
);

  // ADDRESSES
  localparam logic [5:0] CONTROL     = 6'h00;
  localparam logic [5:0] MODE        = 6'h01;
  localparam logic [5:0] CTLE        = 6'h02;
  localparam logic [5:0] H1          = 6'h03;
  localparam logic [5:0] H2          = 6'h04;
  localparam logic [5:0] SKEW        = 6'h05;
  localparam logic [5:0] PI_MANUAL   = 6'h06;
  localparam logic [5:0] CDR_GAIN    = 6'h07;
  localparam logic [5:0] CAL_DWELL   = 6'h08;
  localparam logic [5:0] CAL_BITS    = 6'h09;
  localparam logic [5:0] SCAN_PHASE  = 6'h0A;
  localparam logic [5:0] SCAN_OFFSET = 6'h0B;
  localparam logic [5:0] SCAN_BITS   = 6'h0C;
  localparam logic [5:0] SCAN_ALIGN  = 6'h0D;
  localparam logic [5:0] BIAS_WAIT   = 6'h0E;
  localparam logic [5:0] TIMEOUT     = 6'h0F;
  localparam logic [5:0] STATUS      = 6'h10;
  localparam logic [5:0] CAL_FLAGS   = 6'h11;
  localparam logic [5:0] FE_TRIM     = 6'h12;
  localparam logic [5:0] TRIM_DP0    = 6'h13;
  localparam logic [5:0] TRIM_DN0    = 6'h14;
  localparam logic [5:0] TRIM_DP1    = 6'h15;
  localparam logic [5:0] TRIM_DN1    = 6'h16;
  localparam logic [5:0] TRIM_E0     = 6'h17;
  localparam logic [5:0] TRIM_E1     = 6'h18;
  localparam logic [5:0] TRIM_MON    = 6'h19;
  localparam logic [5:0] PI_CODES    = 6'h1A;
  localparam logic [5:0] PI_MONITOR  = 6'h1B;
  localparam logic [5:0] FREQUENCY   = 6'h1C;
  localparam logic [5:0] ERRORS_LOW  = 6'h1D;
  localparam logic [5:0] ERRORS_HIGH = 6'h1E;
  localparam logic [5:0] BITS_LOW    = 6'h1F;
  localparam logic [5:0] BITS_HIGH   = 6'h20;
  localparam logic [5:0] SCAN_D0     = 6'h21;
  localparam logic [5:0] SCAN_D1     = 6'h22;
  localparam logic [5:0] SCAN_C0     = 6'h23;
  localparam logic [5:0] SCAN_C1     = 6'h24;

  // FIELD LIMITS
  function automatic logic [15:0] at_most(input logic [15:0] value, input logic [15:0] highest);
    return (value > highest) ? highest : value;
  endfunction

  function automatic logic signed [15:0] bounded(input logic signed [15:0] value, input logic signed [15:0] lowest,
                                                input logic signed [15:0] highest);
    return (value > highest) ? highest : (value < lowest) ? lowest : value;
  endfunction

  logic signed [15:0] signed_data;
  logic               snapshot;
  logic [31:0]        errors_held, bits_held;

  assign signed_data = $signed(reg_wdata);

  // WRITES
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      restart          <= 1'b0;
      clear_counters   <= 1'b0;
      snapshot         <= 1'b0;
      prbs_resync      <= 1'b0;
      scan_start       <= 1'b0;
      cdr_hold         <= 1'b0;
      skip_calibration <= 1'b0;
      prbs31           <= 1'b0;
      loopback         <= 1'b0;
      mon_edge         <= 1'b0;
      ctle_code        <= 3'd0;
      h1_code          <= 6'd0;
      h2_code          <= 4'd0;
      skew             <= '0;
      manual_code      <= 6'd0;
      integral_shift   <= 3'd2;
      dwell_words      <= 8'd12;
      cal_words        <= 8'd8;
      scan_phase       <= '0;
      scan_offset      <= '0;
      scan_words       <= 12'd16;
      scan_align       <= '0;
      bias_words       <= 10'd128;
      timeout_blocks   <= 8'd64;
    end else begin
      restart        <= 1'b0;
      clear_counters <= 1'b0;
      snapshot       <= 1'b0;
      prbs_resync    <= 1'b0;
      scan_start     <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          CONTROL: begin
            restart        <= reg_wdata[0];
            clear_counters <= reg_wdata[1];
            snapshot       <= reg_wdata[2];
            prbs_resync    <= reg_wdata[3];
            scan_start     <= reg_wdata[4];
          end
          MODE: begin
            cdr_hold         <= reg_wdata[0];
            skip_calibration <= reg_wdata[1];
            prbs31           <= reg_wdata[2];
            loopback         <= reg_wdata[3];
            mon_edge         <= reg_wdata[4];
          end
          CTLE:        ctle_code      <= 3'(at_most(reg_wdata, 16'd7));
          H1:          h1_code        <= 6'(at_most(reg_wdata, 16'd63));
          H2:          h2_code        <= 4'(at_most(reg_wdata, 16'd15));
          SKEW:        skew           <= 5'(bounded(signed_data, -16'sd16, 16'sd15));
          PI_MANUAL:   manual_code    <= reg_wdata[5:0];
          CDR_GAIN:    integral_shift <= 3'(at_most(reg_wdata, 16'd7));
          CAL_DWELL:   dwell_words    <= 8'(at_most(reg_wdata, 16'd255));
          CAL_BITS:    cal_words      <= (reg_wdata < 16'd16) ? 8'd1 : 8'(at_most(reg_wdata, 16'd4080) >> 4);
          SCAN_PHASE:  scan_phase     <= 6'(bounded(signed_data, -16'sd32, 16'sd31));
          SCAN_OFFSET: scan_offset    <= 7'(bounded(signed_data, -16'sd63, 16'sd63));
          SCAN_BITS:   scan_words     <= (reg_wdata < 16'd16) ? 12'd1 : 12'(reg_wdata >> 4);
          SCAN_ALIGN:  scan_align     <= 4'(bounded(signed_data, -16'sd8, 16'sd7));
          BIAS_WAIT:   bias_words     <= 10'(at_most(reg_wdata, 16'd1023));
          TIMEOUT:     timeout_blocks <= (reg_wdata == 16'd0) ? 8'd1 : 8'(at_most(reg_wdata, 16'd255));
          default: ;
        endcase
      end
    end
  end

  // COUNTER SNAPSHOT
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      errors_held <= '0;
      bits_held   <= '0;
    end else if (snapshot) begin
      errors_held <= errors;
      bits_held   <= bits;
    end
  end

  // READS
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        MODE:        reg_rdata <= {11'd0, mon_edge, loopback, prbs31, skip_calibration, cdr_hold};
        CTLE:        reg_rdata <= 16'(ctle_code);
        H1:          reg_rdata <= 16'(h1_code);
        H2:          reg_rdata <= 16'(h2_code);
        SKEW:        reg_rdata <= 16'(skew);
        PI_MANUAL:   reg_rdata <= 16'(manual_code);
        CDR_GAIN:    reg_rdata <= 16'(integral_shift);
        CAL_DWELL:   reg_rdata <= 16'(dwell_words);
        CAL_BITS:    reg_rdata <= {4'd0, cal_words, 4'd0};
        SCAN_PHASE:  reg_rdata <= 16'(scan_phase);
        SCAN_OFFSET: reg_rdata <= 16'(scan_offset);
        SCAN_BITS:   reg_rdata <= {scan_words, 4'd0};
        SCAN_ALIGN:  reg_rdata <= 16'(scan_align);
        BIAS_WAIT:   reg_rdata <= 16'(bias_words);
        TIMEOUT:     reg_rdata <= 16'(timeout_blocks);
        STATUS:      reg_rdata <= {3'd0, scan_busy, scan_done, prbs_locked, cdr_locked, cal_done,
                                   timeout_state, timed_out, ready, state};
        CAL_FLAGS:   reg_rdata <= 16'(cal_flags);
        FE_TRIM:     reg_rdata <= 16'(fe_trim);
        TRIM_DP0:    reg_rdata <= 16'(trim_dp0);
        TRIM_DN0:    reg_rdata <= 16'(trim_dn0);
        TRIM_DP1:    reg_rdata <= 16'(trim_dp1);
        TRIM_DN1:    reg_rdata <= 16'(trim_dn1);
        TRIM_E0:     reg_rdata <= 16'(trim_e0);
        TRIM_E1:     reg_rdata <= 16'(trim_e1);
        TRIM_MON:    reg_rdata <= 16'(trim_mon);
        PI_CODES:    reg_rdata <= {2'd0, pi_edge, 2'd0, pi_data};
        PI_MONITOR:  reg_rdata <= {2'd0, 6'(mon_phase), 2'd0, pi_mon};
        FREQUENCY:   reg_rdata <= 16'(frequency);
        ERRORS_LOW:  reg_rdata <= errors_held[15:0];
        ERRORS_HIGH: reg_rdata <= errors_held[31:16];
        BITS_LOW:    reg_rdata <= bits_held[15:0];
        BITS_HIGH:   reg_rdata <= bits_held[31:16];
        SCAN_D0:     reg_rdata <= disagree_after0;
        SCAN_D1:     reg_rdata <= disagree_after1;
        SCAN_C0:     reg_rdata <= compared_after0;
        SCAN_C1:     reg_rdata <= compared_after1;
        default:     reg_rdata <= '0;
      endcase
    end
  end

endmodule
