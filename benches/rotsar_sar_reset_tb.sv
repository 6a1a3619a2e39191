// Reset of the SAR engine asserted with the clock running, from an unknown state.
`timescale 1ns / 1ns

module rotsar_sar_reset_tb;

  localparam int WIDTH = 41;
  localparam int RESET_EDGES = 12;
  localparam int RELEASE_EDGES = 16;  // two for the synchroniser, then calibration cycles 0 to 5

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic       valid;
  logic       sample;
  logic       cal_short;
  logic [8:0] dac_p;
  logic [8:0] dac_n;
  logic [5:0] trim;
  logic       half;
  logic       latch_clk;
  logic       pre_en;
  logic [9:0] code;
  logic       done;
  logic       cal_done;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown_seen = '0;
  logic [9:0]       wrong_seen = '0;
  int               position = 0;  // bit of outputs being reported

  rotsar_sar engine (.*);

  assign outputs = {sample, cal_short, dac_p, dac_n, trim, half, latch_clk, pre_en, code, done, cal_done};

  // CLOCK
  // 1667 ns, the 600 kHz period on whole nanoseconds.
  always begin
    #833 clk = 1'b1;
    #834 clk = 1'b0;
  end

  // CHECKS
  task automatic expect_level(input int index, input string name, input logic [9:0] value,
                              input logic [9:0] level);
    if (value !== level && !wrong_seen[index]) begin
      wrong_seen[index] = 1'b1;
      $display("wrong reset level %s: %0d, expected %0d", name, value, level);
    end
  endtask

  task automatic check_outputs(input bit in_reset);
    for (int i = 0; i < WIDTH; i++)
      if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;

    if (in_reset) begin
      expect_level(0, "sample", sample, 0);
      expect_level(1, "cal_short", cal_short, 0);
      expect_level(2, "dac_p", dac_p, 0);
      expect_level(3, "dac_n", dac_n, 0);
      expect_level(4, "trim", trim, 32);
      expect_level(5, "half", half, 0);
      expect_level(6, "latch_clk", latch_clk, 1);
      expect_level(7, "pre_en", pre_en, 0);
      expect_level(8, "done", done, 0);
      expect_level(9, "cal_done", cal_done, 0);
    end
  endtask

  // Fields go from the LSB of outputs upwards.
  task automatic report_unknown(input string name, input int width);
    for (int i = 0; i < width; i++) begin
      if (unknown_seen[position] && width == 1)
        $display("unknown output %s", name);
      else if (unknown_seen[position])
        $display("unknown output %s[%0d]", name, i);
      position++;
    end
  endtask

  // SEQUENCE
  // cmp and valid stay unknown until release, so an output that follows them in reset shows up.
  initial begin
    cmp = 1'bx;
    valid = 1'bx;
    repeat (4) @(posedge clk);

    // assert between edges
    @(negedge clk);
    #400 rst_n = 1'b0;
    #1 check_outputs(1'b1);
    repeat (RESET_EDGES) begin
      @(clk);
      #1 check_outputs(1'b1);
    end

    // release with known comparator answers
    #400;
    cmp = 1'b0;
    valid = 1'b0;
    rst_n = 1'b1;
    repeat (RELEASE_EDGES) begin
      @(clk);
      #1 check_outputs(1'b0);
    end

    report_unknown("cal_done", 1);
    report_unknown("done", 1);
    report_unknown("code", 10);
    report_unknown("pre_en", 1);
    report_unknown("latch_clk", 1);
    report_unknown("half", 1);
    report_unknown("trim", 6);
    report_unknown("dac_n", 9);
    report_unknown("dac_p", 9);
    report_unknown("cal_short", 1);
    report_unknown("sample", 1);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $display("wrong_reset_levels = %0d", $countones(wrong_seen));
    $display("reset test complete");
    $finish(0);
  end

endmodule
