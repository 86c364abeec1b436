`timescale 1ps/1ps

module tcam_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        mode_lp,

  input  logic        req_valid,
  output logic        req_ready,
  input  logic        req_write,
  input  logic        req_clear,
  input  logic [3:0]  req_addr,
  input  logic [11:0] req_value,
  input  logic [11:0] req_care,
  input  logic [11:0] req_key,

  output logic [15:0] wl_in,
  output logic        we,
  output logic [11:0] wd1,
  output logic [11:0] wd0,
  output logic [11:0] key,
  output logic        sl_en_pre,
  output logic        sl_en_main,
  output logic        pch_pre_b,
  output logic        pch_main,
  output logic        lp,
  input  logic [15:0] match,

  output logic        rsp_valid,
  output logic        rsp_hit,
  output logic [3:0]  rsp_addr,
  output logic [15:0] rsp_match
);

  typedef enum logic [2:0] {
    IDLE,
    WRITE_DATA,
    WRITE_PULSE,
    WRITE_HOLD,
    PHASE1,
    PHASE2,
    PHASE3,
    PHASE4
  } state_t;

  state_t      state, state_next;
  logic        search_lp, search_lp_next;
  logic        last_phase;
  logic        accept;
  logic [3:0]  write_addr;
  logic [11:0] key_hold;

  logic        pre_enable, pre_armed;
  logic        main_enable, main_armed;

  logic [15:0] match_sample;
  logic        sampled;

  // request handshake
  assign last_phase = (state == PHASE4) || (state == PHASE2 && !search_lp);
  assign req_ready  = (state == IDLE) || (state == WRITE_HOLD) || last_phase;
  assign accept     = req_valid && req_ready;

  // mode is taken while idle and at each request, so it is fixed for a whole search
  assign search_lp_next = (accept || state == IDLE) ? mode_lp : search_lp;

  always_comb begin
    if (accept && req_write)
      state_next = WRITE_DATA;
    else if (accept)
      state_next = PHASE1;
    else
      case (state)
        WRITE_DATA:  state_next = WRITE_PULSE;
        WRITE_PULSE: state_next = WRITE_HOLD;
        PHASE1:      state_next = PHASE2;
        PHASE2:
          if (search_lp)
            state_next = PHASE3;
          else
            state_next = IDLE;
        PHASE3:      state_next = PHASE4;
        default:     state_next = IDLE;
      endcase
  end

  // sequencer and rising-edge outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      search_lp   <= 1'b0;
      write_addr  <= 4'd0;
      key_hold    <= 12'd0;
      wl_in       <= 16'd0;
      we          <= 1'b0;
      wd1         <= 12'd0;
      wd0         <= 12'd0;
      sl_en_pre   <= 1'b0;
      sl_en_main  <= 1'b0;
      pre_enable  <= 1'b1;
      main_enable <= 1'b0;
    end else begin
      state     <= state_next;
      search_lp <= search_lp_next;

      if (accept && req_write) begin
        write_addr <= req_addr;
        if (req_clear) begin
          wd1 <= 12'b111_000000000;
          wd0 <= 12'b111_000000000;
        end else begin
          wd1 <= req_care & req_value;
          wd0 <= req_care & ~req_value;
        end
      end
      if (accept && !req_write)
        key_hold <= req_key;

      we    <= (state_next == WRITE_DATA) || (state_next == WRITE_PULSE) || (state_next == WRITE_HOLD);
      wl_in <= (state_next == WRITE_PULSE) ? (16'd1 << (accept ? req_addr : write_addr)) : 16'd0;

      sl_en_pre   <= (state_next == PHASE2);
      sl_en_main  <= (state_next == PHASE2 && !search_lp_next) || (state_next == PHASE4);
      pre_enable  <= !(state_next == PHASE2 || state_next == PHASE3 || state_next == PHASE4);
      main_enable <= (state_next == PHASE1 && !search_lp_next) || (state_next == PHASE3);
    end
  end

  assign lp = search_lp;

  // falling-edge turn-on and key launch
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre_armed  <= 1'b1;
      main_armed <= 1'b0;
      key        <= 12'd0;
    end else begin
      pre_armed  <= pre_enable;
      main_armed <= main_enable;
      if (state == PHASE1)
        key <= key_hold;
    end
  end

  // Each precharge line is the AND of a rising-edge enable and its falling-edge copy, so it
  // turns off on the rising edge and on half a phase later. The two inputs never switch on
  // the same edge, so the gate cannot glitch.
  assign pch_pre_b = ~(pre_enable && pre_armed);
  assign pch_main  = main_enable && main_armed;

  // match capture at the end of the last phase
  // match_sample loads on every edge, so no enable mux sits on the match path, which has
  // the least slack in the block. Only the sample taken as the last phase ends is used.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      match_sample <= 16'd0;
      sampled      <= 1'b0;
    end else begin
      sampled      <= last_phase;
      match_sample <= match;
    end
  end

  // response, one cycle after capture
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rsp_valid <= 1'b0;
      rsp_hit   <= 1'b0;
      rsp_addr  <= 4'd0;
      rsp_match <= 16'd0;
    end else begin
      rsp_valid <= sampled;
      if (sampled) begin
        rsp_hit   <= |match_sample;
        rsp_addr  <= lowest_set(match_sample);
        rsp_match <= match_sample;
      end
    end
  end

  function automatic logic [3:0] lowest_set(input logic [15:0] vector);
    lowest_set = 4'd0;
    for (int i = 15; i >= 0; i--)
      if (vector[i])
        lowest_set = 4'(i);
  endfunction

endmodule
