// Converter model runs: a coherent sine, DC levels, or many start-up searches over drawn offsets.
`timescale 1ns / 1ps

module rotsar_model_tb;

  localparam realtime PERIOD      = 1666.667;   // ns, 600 kHz
  localparam real     COMMON_MODE = 0.45;
  localparam real     LIMIT       = 1.5e-3;     // V, residual offset after calibration

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  real        vip = COMMON_MODE, vin = COMMON_MODE;
  logic       cmp, valid, sample, cal_short, half, latch_clk, pre_en, done, cal_done;
  logic [8:0] dac_p, dac_n;
  logic [5:0] trim;
  logic [9:0] code;

  rotsar_sar engine (.*);
  rotsar_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  // INPUT
  // The differential input is set by the run, v(t) for the sine, the levels one a conversion.
  real     differential = 0.0;
  string   mode;
  int      out;

  always @* begin
    vip = COMMON_MODE + differential / 2;
    vin = COMMON_MODE - differential / 2;
  end

  task automatic power_up();
    rst_n = 1'b1;
    #(PERIOD * 1.25);
    rst_n = 1'b0;
    #(PERIOD);
    rst_n = 1'b1;
    @(posedge cal_done);
  endtask

  // SINE
  // Each conversion tracks a new point of the sine, so the record is coherent whatever the clock's
  // rounding. The first code after cal_done is of the input before the sine starts and is dropped.
  task automatic sine(input real amplitude, input int cycles, input int points);
    int index = 0;
    power_up();
    fork
      forever @(posedge sample) begin
        differential = amplitude * $sin(2.0 * 3.14159265358979 * cycles * index / points);
        index++;
      end
      begin
        @(posedge done);
        repeat (points) begin
          @(posedge done);
          #1 $fdisplay(out, "%0d", code);
        end
      end
    join_any
    disable fork;
  endtask

  // DC LEVELS
  task automatic levels(input string list);
    int  file, found;
    real level;
    file = $fopen(list, "r");
    if (file == 0) $fatal(1, "tb: cannot open %s", list);
    differential = 0.0;
    power_up();
    while (!$feof(file)) begin
      found = $fscanf(file, "%f\n", level);
      if (found != 1) $fatal(1, "tb: unreadable level in %s", list);
      differential = level;
      @(posedge done);
      #1 $fdisplay(out, "%0.6f %0d", level, code);
    end
    $fclose(file);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // START-UP SEARCHES
  task automatic searches(input int count, input real sigma);
    int  seed = 7, index, above = 0;
    real drawn, residual_high, residual_low, worst = 0.0;
    for (index = 0; index < count; index++) begin
      drawn = sigma * $itor($dist_normal(seed, 0, 1_000_000)) / 1.0e6;
      model.extra_offset = drawn;
      power_up();
      @(negedge clk);
      residual_high = model.offset_high + drawn - model.trim_step * ($itor(trim) - 32.0);
      residual_low  = model.offset_low + drawn - model.trim_step * ($itor(trim) - 32.0);
      if (magnitude(residual_high) > worst) worst = magnitude(residual_high);
      if (magnitude(residual_low) > worst) worst = magnitude(residual_low);
      if (magnitude(residual_high) > LIMIT || magnitude(residual_low) > LIMIT) above++;
      $fdisplay(out, "%0.6f %0d %0.6f %0.6f", 1e3 * drawn, trim, 1e3 * residual_high, 1e3 * residual_low);
    end
    $display("searches = %0d", count);
    $display("searches_above_limit = %0d", above);
    $display("worst_residual_mv = %0.4f", 1e3 * worst);
  endtask

  initial begin
    int  cycles, points, count;
    real amplitude, sigma;
    string output_file, list;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb: +mode= missing");
    if (!$value$plusargs("out=%s", output_file)) $fatal(1, "tb: +out= missing");
    if ($test$plusargs("noiseless")) model.noisy = 1'b0;
    out = $fopen(output_file, "w");
    if (out == 0) $fatal(1, "tb: cannot write %s", output_file);
    if (mode == "sine") begin
        if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("points=%d", points)) $fatal(1, "tb: sine needs amplitude, cycles, points");
        sine(amplitude, cycles, points);
      end else if (mode == "levels") begin
        if (!$value$plusargs("levels=%s", list)) $fatal(1, "tb: levels needs +levels=");
        levels(list);
      end else if (mode == "searches") begin
        if (!$value$plusargs("count=%d", count) || !$value$plusargs("sigma=%f", sigma))
          $fatal(1, "tb: searches needs count and sigma");
        searches(count, sigma);
      end else $fatal(1, "tb: unknown mode %s", mode);
    $fclose(out);
    $display("early_decisions = %0d", model.early_decisions);
    $display("model run complete");
    $finish;
  end

endmodule
