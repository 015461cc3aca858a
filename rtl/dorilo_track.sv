// Bang-bang tracker that steers the fine code from the skipped-cycle sampler.
module dorilo_track #(
    parameter int TRACK_GAIN    = 1,
    parameter int ACQUIRE_SHIFT = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       polarity_valid,
    input  logic       early_valid,
    input  logic       pd_polarity,
    input  logic       pd_early,
    input  logic [5:0] preset_band,
    input  logic [9:0] preset_fine,
    output logic [5:0] band,
    output logic [9:0] fine,
    output logic       fine_limit,
    output logic       polarity,
    output logic       decision_valid,
    output logic       decision_early,
    output logic       acquiring        // the gear is above TRACK_GAIN
);

  localparam logic [10:0] FINE_MAX    = 11'd1023;
  localparam logic [10:0] GAIN        = 11'(TRACK_GAIN);
  localparam logic [3:0]  SHIFT_FIRST = 4'(ACQUIRE_SHIFT);

  if ((TRACK_GAIN << ACQUIRE_SHIFT) > 1023 || (TRACK_GAIN << 1) > 1023) begin : step_check
    $error("TRACK_GAIN << ACQUIRE_SHIFT exceeds the fine range");
  end

  logic [5:0]  band_held;
  logic [9:0]  fine_code;
  logic [10:0] fine_raised;
  logic        fine_floor;
  logic        fine_ceiling;
  logic [3:0]  shift;
  logic [10:0] step;
  logic [1:0]  run;             // equal decisions in a row, this one included, up to 3
  logic [1:0]  run_next;
  logic        last_early;

  // POLARITY OF THE LAST PULSE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      polarity <= 1'b0;
    else if (polarity_valid)
      polarity <= pd_polarity;
  end

  // DECISION
  assign decision_valid = early_valid;
  assign decision_early = (pd_early == polarity);

  // GEAR
  // Acquisition is a successive approximation: every decision moves by the
  // present step and halves it, down to TRACK_GAIN, where tracking continues.
  // While tracking, the third and later equal decisions in a row move by twice
  // TRACK_GAIN, so the tracker keeps up with a drifting tank without widening
  // its dither once the decisions alternate.
  assign run_next  = (run != '0 && decision_early == last_early) ?
                     ((run == 2'd3) ? run : run + 2'd1) : 2'd1;
  assign step      = (shift != '0) ? GAIN << shift :
                     (run_next == 2'd3) ? GAIN << 1 : GAIN;
  assign acquiring = enable && shift != '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift      <= SHIFT_FIRST;
      run        <= '0;
      last_early <= 1'b0;
    end else if (!enable) begin
      shift      <= SHIFT_FIRST;
      run        <= '0;
      last_early <= 1'b0;
    end else if (decision_valid) begin
      if (shift != '0)
        shift <= shift - 4'd1;
      run        <= run_next;
      last_early <= decision_early;
    end
  end

  // FINE INTEGRATOR
  assign fine_raised  = {1'b0, fine_code} + step;
  assign fine_floor   = {1'b0, fine_code} < step;
  assign fine_ceiling = fine_raised > FINE_MAX;

  // fine_limit is set when a decision is clipped at either end and cleared by
  // the next decision that moves fine freely.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_held  <= '0;
      fine_code  <= '0;
      fine_limit <= 1'b0;
    end else if (!enable) begin
      band_held  <= preset_band;
      fine_code  <= preset_fine;
      fine_limit <= 1'b0;
    end else if (decision_valid) begin
      if (decision_early) begin
        fine_code  <= fine_floor ? 10'd0 : fine_code - step[9:0];
        fine_limit <= fine_floor;
      end else begin
        fine_code  <= fine_ceiling ? FINE_MAX[9:0] : fine_raised[9:0];
        fine_limit <= fine_ceiling;
      end
    end
  end

  // The presets pass straight through until tracking starts, so the codes
  // equal the presets during reset as well.
  assign band = enable ? band_held : preset_band;
  assign fine = enable ? fine_code : preset_fine;

endmodule
