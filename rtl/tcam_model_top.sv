`timescale 1ps/1ps

// The search bench's controller and host around the real-number model in place of the
// transistors. The clock plan, reset and launch delay are those of benches/search.sp.
module tcam_model_top;

  parameter PARAM_FILE = "model_params.txt";
  parameter PRESET_FILE = "";
  parameter real LAUNCH_PS = 350.0;
  parameter real CLOCK_SWITCH_PS = 255000.0;
  parameter real STOP_PS = 2000000.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] match;
  logic [25:0] out_high;
  logic [31:0] out_low;
  logic [57:0] launched;
  wire  [57:0] controls = {out_high, out_low};

  tcam_cosim host (.in({rst_n, clk, match}), .out_high, .out_low);

  // transport delay, bit by bit, so no controller edge is swallowed
  for (genvar index = 0; index < 58; index++) begin : launch
    always @(controls[index])
      launched[index] <= #(LAUNCH_PS) controls[index];
  end

  tcam16x12_model #(.PARAM_FILE(PARAM_FILE), .PRESET_FILE(PRESET_FILE)) macro (
    .wl_in(launched[57:42]), .we(launched[41]), .wd1(launched[40:29]), .wd0(launched[28:17]),
    .key(launched[16:5]), .sl_en_pre(launched[4]), .sl_en_main(launched[3]),
    .pch_pre_b(launched[2]), .pch_main(launched[1]), .lp(launched[0]), .match
  );

  // 400 MHz, then 500 MHz from the switch time
  initial begin
    #25;
    forever begin
      clk = 1'b1;
      #(($realtime < CLOCK_SWITCH_PS) ? 1250.0 : 1000.0);
      clk = 1'b0;
      #(($realtime < CLOCK_SWITCH_PS) ? 1250.0 : 1000.0);
    end
  end

  initial #3025 rst_n = 1'b1;

  // energy drawn since time zero, at every rising edge
  integer energy_file;
  initial begin
    energy_file = $fopen("energy.txt", "w");
    $fdisplay(energy_file, "time_ps energy_fj");
  end

  always @(posedge clk) begin
    $fdisplay(energy_file, "%0.1f %0.6f", $realtime, macro.energy_fj());
    if (host.finished) begin
      $fclose(energy_file);
      $finish;
    end
    if ($realtime > STOP_PS) begin
      $display("tcam_model_top: no end of run by %0.0f ps", STOP_PS);
      $fatal(1);
    end
  end

endmodule
