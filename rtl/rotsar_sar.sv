// Successive-approximation engine of rotsar with its start-up trim search.
// The engine holds no delays, so its time needs no finer step than 1 ns. In the co-simulation Icarus keeps
// time in steps of the precision, and the shim reports a time reversal when ngspice backs out a time
// step by more than one of them. With 1 ps, a step of 83 ps backed out at a clock edge voided the
// conversion run on the drawn comparator.
`timescale 1ns / 1ns

module rotsar_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,        // 1 when vip > vin
    input  logic       valid,
    output logic       sample,
    output logic       cal_short,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [5:0] trim,
    output logic       half,
    output logic       latch_clk,
    output logic       pre_en,
    output logic [9:0] code,
    output logic       done,
    output logic       cal_done
);

  // Start-up cycles after release. The benches read these values from this file.
  localparam logic [4:0] TRACK_START  = 5'd0;
  localparam logic [4:0] SHORT_START  = 5'd1;
  localparam logic [4:0] SETTLE_END   = 5'd3;
  localparam logic [4:0] SINGLE_FIRST = 5'd4;
  localparam logic [4:0] SINGLE_LAST  = 5'd7;
  localparam logic [4:0] BIT1_LAST    = 5'd12;
  localparam logic [4:0] BIT0_LAST    = 5'd17;
  localparam logic [4:0] CAL_LAST     = 5'd18;
  localparam logic [4:0] LSB_CYCLE    = 5'd10;
  localparam logic [4:0] CONV_LAST    = 5'd11;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       calibrating;
  logic [4:0] cycle;       // index of the cycle now running
  logic       comparing;   // a decision is taken in this cycle
  logic [2:0] votes;
  logic [9:1] bits;
  logic [5:0] trim_code;   // search register, the found code once cal_done is set

  // RESET SYNCHRONISER
  // Assertion is asynchronous and release waits two edges, so cycle 0 of the
  // calibration always lasts one full period.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // SEQUENCE
  // Reset holds sample low (hold), so the sampling switches' boost capacitors charge from power-up.
  // A switch that tracks from power-up never lifts its gate, and the plates would stay where the
  // reference ramp left them.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      calibrating <= 1'b1;
      cycle       <= '0;
      comparing   <= 1'b0;
      votes       <= '0;
      bits        <= '0;
      sample      <= 1'b0;
      cal_short   <= 1'b0;
      dac_p       <= '0;
      dac_n       <= '0;
      trim_code   <= 6'd32;
      half        <= 1'b0;
      code        <= '0;
      done        <= 1'b0;
      cal_done    <= 1'b0;
    end else if (calibrating) begin
      cycle <= cycle + 5'd1;

      // one full cycle of tracking, then sampling opens and the short closes
      if (cycle == TRACK_START) sample <= 1'b1;
      if (cycle == SHORT_START) begin
        sample    <= 1'b0;
        cal_short <= 1'b1;
      end

      // search starts at code 32
      if (cycle == SETTLE_END) begin
        half      <= 1'b1;
        comparing <= 1'b1;
      end

      // bits 5 to 2, one comparison each
      // Too much current on outp reads as cmp = 1, so the bit under test is cleared.
      if (cycle >= SINGLE_FIRST && cycle <= SINGLE_LAST) begin
        if (cmp) trim_code[3'd5 - 3'(cycle - SINGLE_FIRST)] <= 1'b0;
        trim_code[3'd4 - 3'(cycle - SINGLE_FIRST)] <= 1'b1;
      end

      // bits 1 and 0, 3 of 5 majority
      if (cycle > SINGLE_LAST && cycle <= BIT0_LAST) begin
        if (cycle == BIT1_LAST || cycle == BIT0_LAST) begin
          votes <= '0;
          if (votes + 3'(cmp) >= 3'd3) trim_code[cycle == BIT1_LAST ? 1 : 0] <= 1'b0;
          if (cycle == BIT1_LAST) trim_code[0] <= 1'b1;
        end else if (cmp) begin
          votes <= votes + 3'd1;
        end
      end

      // end of search, track for the first conversion
      if (cycle == BIT0_LAST) begin
        comparing <= 1'b0;
        half      <= 1'b0;
        cal_short <= 1'b0;
        sample    <= 1'b1;
        cal_done  <= 1'b1;
      end

      if (cycle == CAL_LAST) begin
        calibrating <= 1'b0;
        cycle       <= '0;
      end
    end else begin
      cycle <= (cycle == CONV_LAST) ? 5'd0 : cycle + 5'd1;
      done  <= 1'b0;

      // hold, MSB decided with no switching
      if (cycle == 5'd0) begin
        sample    <= 1'b0;
        comparing <= 1'b1;
      end

      // register a bit, switch the higher side down
      if (cycle >= 5'd1 && cycle < LSB_CYCLE) begin
        bits[4'd10 - 4'(cycle)] <= cmp;
        if (cmp) dac_p[4'd9 - 4'(cycle)] <= 1'b1;
        else     dac_n[4'd9 - 4'(cycle)] <= 1'b1;
      end

      // last bit, new code, track again
      if (cycle == LSB_CYCLE) begin
        code      <= {bits, cmp};
        done      <= 1'b1;
        comparing <= 1'b0;
        sample    <= 1'b1;
        dac_p     <= '0;
        dac_n     <= '0;
      end
    end
  end

  // TRIM DAC CODE
  // The half unit also lands on outp, so alone it would move the search half a
  // step the wrong way and leave up to 1.5 steps of residual. Testing each
  // candidate one code lower with half on is the candidate with half a unit on
  // outn, so the search rounds. Candidates are never 0 while half is high.
  assign trim = trim_code - 6'(half);

  // LATCH AND PREAMPLIFIER CONTROL
  // comparing only changes just after a rising edge, while clk is high, so
  // this gating cannot glitch the latch clock.
  assign latch_clk = clk | ~comparing;
  assign pre_en    = comparing & ~valid;

endmodule
