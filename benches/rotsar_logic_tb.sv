// Self-checking run of the SAR engine around the converter model.
`timescale 1ns / 1ps

module rotsar_logic_tb;

  localparam realtime PERIOD      = 1666.667;   // ns, 600 kHz
  localparam real     COMMON_MODE = 0.45;
  localparam real     FORCE       = 20e-3;      // V, extra offset that sets a decision whatever the trim
  localparam real     TIE         = 1e-9;       // V, residuals closer than this are equal
  localparam int      CAL_CYCLES  = 24;         // clock cycles from release to cal_done, with margin
  localparam int      CYCLE_LIMIT = 100_000;
  localparam int      NOISY_SEED  = 5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  real        vip = COMMON_MODE, vin = COMMON_MODE;
  logic       cmp, valid, sample, cal_short, half, latch_clk, pre_en, done, cal_done;
  logic [8:0] dac_p, dac_n;
  logic [5:0] trim;
  logic [9:0] code;

  rotsar_sar engine (.*);
  rotsar_model #(.SEED(NOISY_SEED)) model (.*);

  always #(PERIOD / 2) clk = ~clk;

  real differential = 0.0;

  always @* begin
    vip = COMMON_MODE + differential / 2;
    vin = COMMON_MODE - differential / 2;
  end

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit pass, input string name, input string detail);
    checks++;
    if (!pass) begin
      failures++;
      $display("failure %s: %s", name, detail);
    end
  endtask

  task automatic finish_run();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("logic bench complete");
    $finish(0);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // WATCHDOG
  // A stuck engine ends the run as a failure, not as a hang.
  initial begin
    repeat (CYCLE_LIMIT) @(posedge clk);
    check(1'b0, "watchdog", $sformatf("the run did not end within %0d clock cycles", CYCLE_LIMIT));
    finish_run();
  end

  // DONE BEFORE CAL_DONE
  int early_dones = 0;

  always @(posedge done) if (cal_done !== 1'b1) early_dones++;

  // TRACK BEFORE THE SHORT
  // The boost capacitors charge only in hold, so the plates must track for a full cycle after reset
  // before the short closes.
  realtime track_start;
  bit      tracking = 1'b0;
  int      short_before_track = 0;

  always @(negedge rst_n) tracking = 1'b0;

  always @(posedge sample) begin
    tracking = 1'b1;
    track_start = $realtime;
  end

  always @(posedge cal_short) if (!tracking || $realtime - track_start < PERIOD - 1.0) short_before_track++;

  // RESET AND CALIBRATION
  task automatic reset_levels(input string name);
    check(sample === 1'b0, name, $sformatf("sample in reset: %b", sample));
    check(cal_short === 1'b0, name, $sformatf("cal_short in reset: %b", cal_short));
    check(dac_p === 9'd0, name, $sformatf("dac_p in reset: %b", dac_p));
    check(dac_n === 9'd0, name, $sformatf("dac_n in reset: %b", dac_n));
    check(trim === 6'd32, name, $sformatf("trim in reset: %0d", trim));
    check(half === 1'b0, name, $sformatf("half in reset: %b", half));
    check(latch_clk === 1'b1, name, $sformatf("latch_clk in reset: %b", latch_clk));
    check(pre_en === 1'b0, name, $sformatf("pre_en in reset: %b", pre_en));
    check(code === 10'd0, name, $sformatf("code in reset: %0d", code));
    check(done === 1'b0, name, $sformatf("done in reset: %b", done));
    check(cal_done === 1'b0, name, $sformatf("cal_done in reset: %b", cal_done));
  endtask

  // Reset is asserted a quarter period after a falling edge, with the clock running.
  task automatic assert_reset(input string name, input bit check_levels);
    @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    early_dones = 0;
    short_before_track = 0;
    #1 if (check_levels) reset_levels(name);
    #(PERIOD * 2) if (check_levels) reset_levels(name);
  endtask

  task automatic release_reset(input string name);
    int waited;
    rst_n = 1'b1;
    for (waited = 0; waited < CAL_CYCLES && cal_done !== 1'b1; waited++) @(posedge clk) #1;
    check(cal_done === 1'b1, name, $sformatf("no cal_done within %0d cycles of release", CAL_CYCLES));
    check(early_dones == 0, name, $sformatf("%0d done pulses before cal_done", early_dones));
    check(short_before_track == 0, name,
          $sformatf("the short closed %0d times without a full cycle of tracking before it", short_before_track));
  endtask

  task automatic restart(input string name);
    assert_reset(name, 1'b0);
    release_reset(name);
  endtask

  // START-UP SEARCH
  // The plates are shorted through the search, so the comparator sees their common mode alone.
  function automatic real search_offset();
    return model.across(model.held_p, model.offset_high, model.offset_low) + model.extra_offset;
  endfunction

  function automatic real residual(input real offset, input int trim_code);
    return offset - model.trim_step * ($itor(trim_code) - 32.0);
  endfunction

  // The code must leave the smallest residual of the 64, and at most half a step.
  task automatic check_search(input string name);
    real offset, left, best;
    int  best_code;
    offset = search_offset();
    best_code = 0;
    for (int candidate = 1; candidate < 64; candidate++)
      if (magnitude(residual(offset, candidate)) < magnitude(residual(offset, best_code)))
        best_code = candidate;
    left = residual(offset, trim);
    best = residual(offset, best_code);
    check(magnitude(left) <= magnitude(best) + TIE, name,
          $sformatf("offset %.4f mV: trim %0d leaves %.4f mV, trim %0d would leave %.4f mV",
                    1e3 * offset, trim, 1e3 * left, best_code, 1e3 * best));
    check(magnitude(left) <= model.trim_step / 2 + TIE, name,
          $sformatf("offset %.4f mV: trim %0d leaves %.4f mV, above half a step",
                    1e3 * offset, trim, 1e3 * left));
  endtask

  // Sets the offset that the search sees to the given total, in trim steps.
  task automatic search_at(input string name, input real steps);
    model.extra_offset = steps * model.trim_step - model.offset_high;
    restart(name);
    check_search(name);
  endtask

  // MAJORITY VOTES
  // The search makes 14 decisions after release: bits 5 to 2, then five votes for bit 1 and five for
  // bit 0. Each latch clock fall is one decision, so the extra offset is changed between falls to
  // make the comparator return the pattern (first vote in the MSB).
  task automatic vote(input int bit_index, input logic [4:0] pattern);
    string      name;
    logic [4:0] returned;
    bit         cleared;
    name = $sformatf("vote_bit%0d_%b", bit_index, pattern);
    cleared = $countones(pattern) >= 3;
    model.extra_offset = -model.offset_high;
    assert_reset(name, 1'b0);
    rst_n = 1'b1;

    repeat (bit_index == 1 ? 4 : 9) @(negedge latch_clk);
    for (int index = 4; index >= 0; index--) begin
      #(PERIOD / 4) model.extra_offset = (pattern[index] ? -FORCE : FORCE) - model.offset_high;
      @(negedge latch_clk);
      #(PERIOD / 4) returned[index] = cmp;
    end
    model.extra_offset = -model.offset_high;

    release_reset(name);
    check(returned === pattern, name, $sformatf("comparator returned %b", returned));
    check(trim[bit_index] === !cleared, name,
          $sformatf("trim %0d, bit %0d should be %0d", trim, bit_index, !cleared));
  endtask

  // CONVERSIONS
  // The expected code repeats the model's own comparison on its held plates, weights and threshold.
  function automatic int ideal_code(input real held_p, input real held_n, input int trim_code);
    logic [8:0] switch_p = '0, switch_n = '0;
    int         result = 0;
    real        top_p, top_n, threshold;
    bit         decision;
    for (int position = 9; position >= 0; position--) begin
      top_p = held_p;
      top_n = held_n;
      for (int index = 0; index < 9; index++) begin
        if (switch_p[index]) top_p -= model.vref * model.weight_p[index];
        if (switch_n[index]) top_n -= model.vref * model.weight_n[index];
      end
      threshold = model.across((top_p + top_n) / 2, model.offset_high, model.offset_low)
                  + model.extra_offset - model.trim_step * ($itor(trim_code) - 32.0);
      decision = top_p - top_n > threshold;
      result[position] = decision;
      if (position > 0) begin
        if (decision) switch_p[position - 1] = 1'b1;
        else          switch_n[position - 1] = 1'b1;
      end
    end
    return result;
  endfunction

  // Converts one level. The engine tracks from done to the end of the next cycle, so the level is set
  // while sample is high.
  task automatic convert(input real level, output int found, output int expected);
    if (sample !== 1'b1) @(posedge sample);
    differential = level;
    @(negedge sample);
    #1 expected = ideal_code(model.held_p, model.held_n, trim);
    @(posedge done);
    #1 found = code;
  endtask

  task automatic check_conversion(input string name, input real level, input int bound);
    int found, expected, error;
    convert(level, found, expected);
    error = found - expected;
    check(error <= bound && error >= -bound, name,
          $sformatf("input %.6f V: code %0d, expected %0d", level, found, expected));
  endtask

  // Random levels over +-0.78 V, a little past full scale, from a fixed seed. The seed is kept in the
  // module because Icarus does not write a new seed back to an automatic variable.
  int level_seed = 3;

  task automatic sweep(input string name, input int count, input int bound);
    for (int index = 0; index < count; index++)
      check_conversion(name, $itor($dist_uniform(level_seed, -780_000, 780_000)) * 1e-6, bound);
  endtask

  task automatic beyond_full_scale(input string name, input real level, input int limit);
    int found, expected;
    convert(level, found, expected);
    check(found == limit && expected == limit, name,
          $sformatf("input %.3f V: code %0d, expected %0d", level, found, limit));
  endtask

  // SEQUENCE
  initial begin
    real steps, offset, noise, noisy_residual, lsb;
    int  noisy_bound;

    model.noisy = 1'b0;

    // power-up from an unknown state
    #(PERIOD * 1.25);
    assert_reset("power_up", 1'b1);
    release_reset("power_up");
    check_search("power_up");

    // searches over the trim range, with halves of a step among them
    for (int index = 0; index <= 40; index++) begin
      steps = -27.0 + 1.35 * index;
      search_at("search", steps);
    end
    search_at("search_half_step", 2.5);

    // Just below a trim level, truncation would keep the code below it and leave almost a whole step.
    search_at("search_below_level_up", 3.98);
    check(trim === 6'd36, "search_below_level_up", $sformatf("trim %0d, expected 36", trim));
    search_at("search_below_level_down", -3.02);
    check(trim === 6'd29, "search_below_level_down", $sformatf("trim %0d, expected 29", trim));

    // offsets beyond the trim range end at the end codes
    model.extra_offset = 40.0 * model.trim_step - model.offset_high;
    restart("search_beyond_range");
    check(trim === 6'd63, "search_beyond_range", $sformatf("trim %0d, expected 63", trim));
    model.extra_offset = -40.0 * model.trim_step - model.offset_high;
    restart("search_beyond_range");
    check(trim === 6'd0, "search_beyond_range", $sformatf("trim %0d, expected 0", trim));

    // both orders of each majority
    vote(1, 5'b11000);
    vote(1, 5'b00011);
    vote(1, 5'b11100);
    vote(1, 5'b00111);
    vote(0, 5'b11000);
    vote(0, 5'b00011);
    vote(0, 5'b11100);
    vote(0, 5'b00111);

    // conversions on the model's own offsets
    model.extra_offset = 0.0;
    restart("conversion");
    sweep("conversion", 300, 0);
    beyond_full_scale("full_scale_high", 1.0, 1023);
    beyond_full_scale("full_scale_high", 0.76, 1023);
    beyond_full_scale("full_scale_low", -1.0, 0);
    beyond_full_scale("full_scale_low", -0.76, 0);

    // reset in mid-conversion, then a new search on a new offset
    differential = 0.3;
    @(posedge done);
    repeat (6) @(posedge clk);
    assert_reset("reset_conversion", 1'b1);
    model.extra_offset = 7.3e-3;
    release_reset("reset_conversion");
    check_search("reset_conversion");
    sweep("reset_conversion", 20, 0);

    // reset in mid-calibration, with the search half done
    model.extra_offset = -9.1e-3;
    assert_reset("reset_calibration", 1'b0);
    rst_n = 1'b1;
    repeat (9) @(posedge clk);
    assert_reset("reset_calibration", 1'b1);
    model.extra_offset = 4.4e-3;
    release_reset("reset_calibration");
    check_search("reset_calibration");
    sweep("reset_calibration", 20, 0);

    // NOISY RUNS
    // A decision can only go wrong when its input lies within the noise of the threshold, and five
    // sigma is taken as the largest noise sample. The search then leaves at most half a step plus
    // that noise, and a code lies within that noise plus 1 LSB of the noiseless code. The threshold's
    // spread over the common mode is added for conversions.
    model.noisy = 1'b1;
    model.seed = NOISY_SEED;
    noise = 5.0 * (model.noise_high > model.noise_low ? model.noise_high : model.noise_low);
    noisy_residual = model.trim_step / 2 + noise;
    for (int index = 0; index < 20; index++) begin
      steps = -19.0 + 1.93 * index;
      model.extra_offset = steps * model.trim_step - model.offset_high;
      restart("noisy_search");
      offset = search_offset();
      check(magnitude(residual(offset, trim)) <= noisy_residual, "noisy_search",
            $sformatf("offset %.4f mV: trim %0d leaves %.4f mV, bound %.4f mV", 1e3 * offset, trim,
                      1e3 * residual(offset, trim), 1e3 * noisy_residual));
    end

    lsb = 0.0;
    for (int index = 0; index < 9; index++)
      lsb += model.vref * (model.weight_p[index] + model.weight_n[index]) / 2 / 511;
    noisy_bound = $rtoi($floor(1.0 + (noise + magnitude(model.offset_high - model.offset_low)) / lsb));
    sweep("noisy_conversion", 300, noisy_bound);

    check(model.early_decisions == 0, "early_decisions",
          $sformatf("%0d latch decisions before the preamplifier settled", model.early_decisions));
    finish_run();
  end

endmodule
