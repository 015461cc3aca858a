// Bench wrapper that runs dorilo_ctrl inside ngspice's d_cosim through Icarus.
`timescale 1ps/1ps

// The deck places one kit inverter on every input and on every output bit, so
// this wrapper inverts each input back and drives each output inverted, and
// the kit inverters restore the true levels at the analog nodes.
//
// The Icarus shim of d_cosim maps its bits MSB first, port by port in the
// order declared here, and handles at most 32 bits a port. The outputs
// therefore take two vectors: everything that drives an analog block, then
// the status flags.
module dorilo_ctrl_cosim #(
    parameter int          SETTLE_CYCLES = 4,
    parameter int          GATE_PERIOD   = 4,
    parameter int          TRACK_GAIN    = 1,
    parameter int          ACQUIRE_SHIFT = 4,
    parameter logic [5:0]  PRESET_BAND   = 6'd32,
    parameter logic [9:0]  PRESET_FINE   = 10'd512,
    parameter logic [4:0]  RATIO         = 5'd16,
    parameter bit          OSC_RUNNING   = 1'b0,
    parameter logic [31:0] OUTPUTS_TRUE  = '0,
    parameter logic [2:0]  FLAGS_TRUE    = '0
) (
    input  wire [3:0]  inputs_inverted,   // clk, rst_n, pd_early, pd_polarity
    output wire [31:0] outputs_inverted,  // osc_en, inj_en, gate, width, trim, hold, band, fine, div_p, div_s, div_sync
    output wire [2:0]  flags_inverted     // locked, ratio_error, fine_limit
);

  wire       clk;
  wire       rst_n;
  wire       pd_early;
  wire       pd_polarity;
  wire       osc_en;
  wire       inj_en;
  wire       gate;
  wire [1:0] width;
  wire [3:0] trim;
  wire       hold;
  wire [5:0] band;
  wire [9:0] fine;
  wire [3:0] div_p;
  wire       div_s;
  wire       div_sync;
  wire       locked;
  wire       ratio_error;
  wire       fine_limit;

  assign {clk, rst_n, pd_early, pd_polarity} = ~inputs_inverted;

  // A loop deck that starts from preset voltages sets OSC_RUNNING, so the tank
  // runs from time zero and its phase does not follow the reference, whose delay
  // then sets the injection phase error. The logic's own osc_en sequence is
  // covered by the logic testbenches.
  // A bit set in OUTPUTS_TRUE or FLAGS_TRUE is driven true, for a deck whose
  // bridge on that bit inverts. Such a deck holds each pin at its reset level
  // while the bridges still hold their starting 0, at the operating point.
  assign outputs_inverted = ~{osc_en | OSC_RUNNING, inj_en, gate, width, trim, hold, band, fine,
                              div_p, div_s, div_sync} ^ OUTPUTS_TRUE;
  assign flags_inverted   = ~{locked, ratio_error, fine_limit} ^ FLAGS_TRUE;

  dorilo_ctrl #(
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .GATE_PERIOD  (GATE_PERIOD),
      .TRACK_GAIN   (TRACK_GAIN),
      .ACQUIRE_SHIFT(ACQUIRE_SHIFT)
  ) ctrl (
      .clk        (clk),
      .rst_n      (rst_n),
      .pd_early   (pd_early),
      .pd_polarity(pd_polarity),
      .preset_band(PRESET_BAND),
      .preset_fine(PRESET_FINE),
      .ratio      (RATIO),
      .osc_en     (osc_en),
      .inj_en     (inj_en),
      .gate       (gate),
      .width      (width),
      .trim       (trim),
      .hold       (hold),
      .band       (band),
      .fine       (fine),
      .div_p      (div_p),
      .div_s      (div_s),
      .div_sync   (div_sync),
      .locked     (locked),
      .ratio_error(ratio_error),
      .fine_limit (fine_limit)
  );

endmodule
