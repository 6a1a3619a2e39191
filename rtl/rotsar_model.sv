// Real-number model of rotsar's analog part, read from block runs of one corner.
`timescale 1ns / 1ps

module rotsar_model #(
    parameter string PARAMETERS = "model_parameters.txt",
    parameter int    SEED       = 1
) (
    input  real        vip,        // V, after the 1 kOhm source
    input  real        vin,
    input  logic       sample,
    input  logic       cal_short,
    input  logic [8:0] dac_p,
    input  logic [8:0] dac_n,
    input  logic [5:0] trim,
    input  logic       half,
    input  logic       latch_clk,
    input  logic       pre_en,
    output logic       cmp,
    output logic       valid
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  NAMES     = 28;

  // PARAMETERS OF THE CORNER
  real vref;                 // V
  real weight_p [0:8];       // top-plate step over the bottom-plate swing, parasitic included
  real weight_n [0:8];
  real plate_capacitance;    // F on each top plate, for kT/C
  real temperature;          // C
  real offset_high;          // V, threshold at trim code 32 and 0.45 V common mode
  real offset_low;           // V, the same at 0.05 V
  real trim_step;            // V of threshold per trim code, a higher code lowers it
  real noise_high;           // V rms, comparator input-referred at 0.45 V
  real noise_low;            // V rms at 0.05 V
  real decision_time;        // ns, comparison start to valid at 1 mV
  real latch_time;           // ns, clock fall to valid

  // SETTINGS OF A RUN
  real extra_offset = 0.0;   // V, a mismatch sample's offset added to the corner's
  bit  noisy        = 1'b1;  // comparator and kT/C noise

  int seed = SEED;
  int early_decisions = 0;   // latch fired before the preamplifier settled

  function automatic real gaussian();
    return $itor($dist_normal(seed, 0, 1_000_000)) / 1.0e6;
  endfunction

  // READ PARAMETERS
  initial begin : read_parameters
    int               file, found, index;
    string            name;
    real              value;
    logic [NAMES-1:0] seen;

    seen = '0;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", PARAMETERS);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", name, value);
      if (found != 2) $fatal(1, "model: unreadable line in %s", PARAMETERS);
      // Icarus cannot take a string as a case expression.
      if      (name == "vref")              begin vref              = value; index = 18; end
      else if (name == "plate_capacitance") begin plate_capacitance = value; index = 19; end
      else if (name == "temperature")       begin temperature       = value; index = 20; end
      else if (name == "offset_high")       begin offset_high       = value; index = 21; end
      else if (name == "offset_low")        begin offset_low        = value; index = 22; end
      else if (name == "trim_step")         begin trim_step         = value; index = 23; end
      else if (name == "noise_high")        begin noise_high        = value; index = 24; end
      else if (name == "noise_low")         begin noise_low         = value; index = 25; end
      else if (name == "decision_time")     begin decision_time     = value; index = 26; end
      else if (name == "latch_time")        begin latch_time        = value; index = 27; end
      else begin
        index = name.len() == 9 ? name[8] - "0" : -1;
        if (index < 0 || index > 8) $fatal(1, "model: unknown parameter %s in %s", name, PARAMETERS);
        else if (name.substr(0, 7) == "weight_p") weight_p[index] = value;
        else if (name.substr(0, 7) == "weight_n") begin weight_n[index] = value; index += 9; end
        else $fatal(1, "model: unknown parameter %s in %s", name, PARAMETERS);
      end
      seen[index] = 1'b1;
    end
    $fclose(file);
    if (!(&seen)) $fatal(1, "model: a parameter is missing from %s", PARAMETERS);
  end

  // SAMPLING
  // The top plates track the inputs while sample is high and hold at its fall with kT/C noise.
  real held_p, held_n;

  always @(negedge sample) begin
    real spread;
    spread = noisy ? $sqrt(BOLTZMANN * (temperature + 273.15) / plate_capacitance) : 0.0;
    held_p = vip + spread * gaussian();
    held_n = vin + spread * gaussian();
  end

  // The short shares the charge of two equal plates.
  always @(posedge cal_short) begin
    held_p = (held_p + held_n) / 2;
    held_n = held_p;
  end

  function automatic real plate(input bit negative);
    real level;
    if (sample) return negative ? vin : vip;
    level = negative ? held_n : held_p;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if (negative ? dac_n[bit_index] : dac_p[bit_index])
        level -= vref * (negative ? weight_n[bit_index] : weight_p[bit_index]);
    return level;
  endfunction

  // COMPARATOR
  // Offset and noise move linearly with the plates' common mode between 0.45 and 0.05 V.
  function automatic real across(input real common_mode, input real at_high, input real at_low);
    return at_low + (at_high - at_low) * (common_mode - 0.05) / 0.40;
  endfunction

  realtime comparison_start = 0;

  always @(posedge pre_en) comparison_start = $realtime;

  always @(negedge latch_clk) begin
    real top_p, top_n, common_mode, threshold, noise;
    logic decision;
    top_p       = plate(1'b0);
    top_n       = plate(1'b1);
    common_mode = (top_p + top_n) / 2;
    threshold   = across(common_mode, offset_high, offset_low) + extra_offset
                  - trim_step * ($itor(trim) + 0.5 * half - 32.0);
    noise       = noisy ? across(common_mode, noise_high, noise_low) * gaussian() : 0.0;
    decision    = top_p - top_n + noise > threshold;

    // A latch that fires before the preamplifier has settled repeats the last decision.
    if ($realtime - comparison_start < decision_time - latch_time) begin
      early_decisions++;
      decision = cmp;
    end
    cmp   <= #(latch_time) decision;
    valid <= #(latch_time) 1'b1;
  end

  always @(posedge latch_clk) valid <= 1'b0;

  initial begin
    cmp   = 1'b0;
    valid = 1'b0;
  end

endmodule
