// Top of the dorilo logic, clocked by the buffered reference.
module dorilo_ctrl #(
    parameter int SETTLE_CYCLES = 256,
    parameter int GATE_PERIOD   = 4,
    parameter int TRACK_GAIN    = 1,
    parameter int ACQUIRE_SHIFT = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd_early,
    input  logic       pd_polarity,
    input  logic [5:0] preset_band,
    input  logic [9:0] preset_fine,
    input  logic [4:0] ratio,
    output logic       osc_en,
    output logic       inj_en,
    output logic       gate,
    output logic [1:0] width,
    output logic [3:0] trim,
    output logic       hold,
    output logic [5:0] band,
    output logic [9:0] fine,
    output logic [3:0] div_p,
    output logic       div_s,
    output logic       div_sync,
    output logic       locked,
    output logic       ratio_error,
    output logic       fine_limit
);

  logic polarity_valid;
  logic early_valid;
  logic polarity;
  logic decision_valid;
  logic decision_early;
  logic acquiring;

  // FIXED SETTINGS
  assign width = 2'b10;  // the only width code that collapses node A to 1%
  assign trim  = 4'd8;
  assign hold  = 1'b0;

  dorilo_seq #(
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .GATE_PERIOD  (GATE_PERIOD)
  ) seq (
      .clk           (clk),
      .rst_n         (rst_n),
      .ratio         (ratio),
      .acquiring     (acquiring),
      .osc_en        (osc_en),
      .inj_en        (inj_en),
      .gate          (gate),
      .polarity_valid(polarity_valid),
      .early_valid   (early_valid),
      .div_p         (div_p),
      .div_s         (div_s),
      .ratio_error   (ratio_error)
  );

  dorilo_track #(
      .TRACK_GAIN   (TRACK_GAIN),
      .ACQUIRE_SHIFT(ACQUIRE_SHIFT)
  ) track (
      .clk           (clk),
      .rst_n         (rst_n),
      .enable        (inj_en),
      .polarity_valid(polarity_valid),
      .early_valid   (early_valid),
      .pd_polarity   (pd_polarity),
      .pd_early      (pd_early),
      .preset_band   (preset_band),
      .preset_fine   (preset_fine),
      .band          (band),
      .fine          (fine),
      .fine_limit    (fine_limit),
      .polarity      (polarity),
      .decision_valid(decision_valid),
      .decision_early(decision_early),
      .acquiring     (acquiring)
  );

  dorilo_lock lock (
      .clk           (clk),
      .rst_n         (rst_n),
      .polarity_valid(polarity_valid),
      .pd_polarity   (pd_polarity),
      .polarity      (polarity),
      .decision_valid(decision_valid),
      .decision_early(decision_early),
      .locked        (locked),
      .div_sync      (div_sync)
  );

endmodule
