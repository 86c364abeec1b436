`timescale 1ps/1ps

`ifndef CASE_FILE
`define CASE_FILE "search_commands.hex"
`endif

// The Icarus shim of d_cosim passes at most 32 bits per port, so the 58 outputs leave on two
// ports. d_cosim joins ports in declaration order, most significant bit first, so the deck
// still lists them as one vector, o57 (wl_in[15]) down to o0 (lp).
module tcam_cosim (
  input  [17:0] in,
  output [25:0] out_high,
  output [31:0] out_low
);

  localparam int DEPTH = 256;
  localparam logic [3:0] OP_END = 4'd0, OP_WRITE = 4'd1, OP_CLEAR = 4'd2, OP_MODE = 4'd3,
                         OP_SEARCH = 4'd4, OP_CLOCK = 4'd5;
  localparam longint PERIOD_TOLERANCE_PS = 100;

  wire        rst_n = in[17];
  wire        clk   = in[16];
  wire [15:0] match = in[15:0];

  logic        mode_lp;
  logic        req_valid, req_write, req_clear;
  logic [3:0]  req_addr;
  logic [11:0] req_value, req_care, req_key;
  logic        req_ready;

  logic [15:0] wl_in;
  logic        we;
  logic [11:0] wd1, wd0, key;
  logic        sl_en_pre, sl_en_main, pch_pre_b, pch_main, lp;
  logic        rsp_valid, rsp_hit;
  logic [3:0]  rsp_addr;
  logic [15:0] rsp_match;

  tcam_ctrl ctrl (
    .clk, .rst_n, .mode_lp,
    .req_valid, .req_ready, .req_write, .req_clear, .req_addr, .req_value, .req_care, .req_key,
    .wl_in, .we, .wd1, .wd0, .key, .sl_en_pre, .sl_en_main, .pch_pre_b, .pch_main, .lp,
    .match,
    .rsp_valid, .rsp_hit, .rsp_addr, .rsp_match
  );

  // The controller's launch delay is the delay of the d_cosim instance in the deck. A delay
  // here would run Icarus ahead of the analog solver, which cannot follow it back after a
  // rejected time step.
  assign {out_high, out_low} = {wl_in, we, wd1, wd0, key, sl_en_pre, sl_en_main, pch_pre_b, pch_main, lp};

  // host sequencer
  logic [31:0] commands [0:DEPTH-1];
  integer      log_file;
  integer      pc;
  integer      searches_issued, results_seen, searches_total;
  longint      last_rise_ps;
  integer      group_end_count;
  integer      group_end_group;
  logic        finished;

  initial begin
    $readmemh(`CASE_FILE, commands);
    searches_total = 0;
    for (int i = 0; i < DEPTH; i++)
      if (commands[i][31:28] === OP_SEARCH)
        searches_total++;
    log_file = $fopen("search_log.txt", "w");
  end

  function automatic string mode_name(input logic lp_mode);
    return lp_mode ? "lp" : "fast";
  endfunction

  always @(posedge clk or negedge rst_n) begin : host
    logic [31:0] command;
    longint      now_ps, period_ps;
    logic        accepted, going_idle, stall;
    integer      next_pc;

    if (!rst_n) begin
      pc              <= 0;
      mode_lp         <= 1'b0;
      req_valid       <= 1'b0;
      req_write       <= 1'b0;
      req_clear       <= 1'b0;
      req_addr        <= 4'd0;
      req_value       <= 12'd0;
      req_care        <= 12'd0;
      req_key         <= 12'd0;
      searches_issued <= 0;
      group_end_count <= 0;
      group_end_group <= 0;
      last_rise_ps    <= -1;
      finished        <= 1'b0;
    end else begin
      now_ps       = $time;
      period_ps    = (last_rise_ps < 0) ? 0 : now_ps - last_rise_ps;
      last_rise_ps <= now_ps;
      accepted     = req_valid && req_ready;
      going_idle   = req_ready && !accepted;
      next_pc      = pc;

      // log the request taken on this edge
      if (accepted) begin
        command = commands[pc];
        case (command[31:28])
          OP_WRITE: $fdisplay(log_file, "write %0d %0d", command[27:24], now_ps);
          OP_CLEAR: $fdisplay(log_file, "clear %0d %0d", command[27:24], now_ps);
          OP_SEARCH: begin
            $fdisplay(log_file, "search %0d %0d %s %0d %b", searches_issued, command[27:24],
                      mode_name(mode_lp), now_ps, command[11:0]);
            searches_issued <= searches_issued + 1;
            if (command[23]) begin
              group_end_count <= mode_lp ? 4 : 2;
              group_end_group <= command[27:24];
            end
          end
          default: ;
        endcase
        $fflush(log_file);
        next_pc = pc + 1;
      end

      // A group ends on the edge where its next back-to-back search would have started.
      if (group_end_count > 0) begin
        if (group_end_count == 1) begin
          $fdisplay(log_file, "group_end %0d %0d", group_end_group, now_ps);
          $fflush(log_file);
        end
        group_end_count <= group_end_count - 1;
      end

      // mode and clock commands wait for an idle controller
      stall = 1'b0;
      while (!stall && (commands[next_pc][31:28] == OP_MODE || commands[next_pc][31:28] == OP_CLOCK)) begin
        command = commands[next_pc];
        if (!going_idle)
          stall = 1'b1;
        else if (command[31:28] == OP_MODE) begin
          mode_lp <= command[0];
          $fdisplay(log_file, "mode %s %0d", mode_name(command[0]), now_ps);
          next_pc = next_pc + 1;
        end else if (period_ps >= command[15:0] - PERIOD_TOLERANCE_PS &&
                     period_ps <= command[15:0] + PERIOD_TOLERANCE_PS) begin
          $fdisplay(log_file, "clock %0d %0d", period_ps, now_ps);
          next_pc = next_pc + 1;
        end else
          stall = 1'b1;
      end
      $fflush(log_file);
      pc <= next_pc;

      // present the next request
      command = commands[next_pc];
      if (!stall && (command[31:28] == OP_WRITE || command[31:28] == OP_CLEAR || command[31:28] == OP_SEARCH)) begin
        req_valid <= 1'b1;
        req_write <= command[31:28] != OP_SEARCH;
        req_clear <= command[31:28] == OP_CLEAR;
        req_addr  <= command[27:24];
        req_care  <= command[23:12];
        req_value <= command[11:0];
        req_key   <= command[11:0];
      end else
        req_valid <= 1'b0;
    end
  end

  // results and end of run
  initial results_seen = 0;

  always @(posedge clk) begin
    if (rst_n && rsp_valid) begin
      $fdisplay(log_file, "result %0d %0d %0d %0d %h", results_seen, $time, rsp_hit, rsp_addr, rsp_match);
      $fflush(log_file);
      results_seen = results_seen + 1;
      if (results_seen == searches_total && !finished) begin
        $fdisplay(log_file, "done %0d", $time);
        $fflush(log_file);
        finished <= 1'b1;
      end
    end
  end

endmodule
