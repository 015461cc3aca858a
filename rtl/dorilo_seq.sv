// Enable sequencing, pulse gating and divider ratio of the dorilo logic.
module dorilo_seq #(
    parameter int SETTLE_CYCLES = 256,
    parameter int GATE_PERIOD   = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] ratio,
    input  logic       acquiring,       // skip every other pulse
    output logic       osc_en,
    output logic       inj_en,
    output logic       gate,
    output logic       polarity_valid,  // pd_polarity holds the previous edge's pulse
    output logic       early_valid,     // pd_early holds the previous edge's skipped cycle
    output logic [3:0] div_p,
    output logic       div_s,
    output logic       ratio_error
);

  localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
  localparam int PHASE_WIDTH  = $clog2(GATE_PERIOD);

  localparam logic [SETTLE_WIDTH-1:0] SETTLE_LAST = SETTLE_WIDTH'(SETTLE_CYCLES - 1);
  localparam logic [PHASE_WIDTH-1:0]  PHASE_LAST  = PHASE_WIDTH'(GATE_PERIOD - 1);
  localparam logic [PHASE_WIDTH-1:0]  PHASE_GATE  = PHASE_WIDTH'(GATE_PERIOD - 2);
  localparam logic [PHASE_WIDTH-1:0]  PHASE_ONE   = PHASE_WIDTH'(1);

  localparam logic [4:0] RATIO_MIN     = 5'd12;
  localparam logic [4:0] RATIO_MAX     = 5'd18;
  localparam logic [4:0] RATIO_DEFAULT = 5'd16;

  logic [SETTLE_WIDTH-1:0] settle_count;
  logic [PHASE_WIDTH-1:0]  phase;
  logic [4:0]              ratio_applied;

  // BIAS SETTLE AND INJECTION ENABLE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      osc_en       <= 1'b0;
      inj_en       <= 1'b0;
      settle_count <= '0;
    end else begin
      osc_en <= 1'b1;
      if (osc_en && !inj_en) begin
        settle_count <= settle_count + 1'b1;
        if (settle_count == SETTLE_LAST)
          inj_en <= 1'b1;
      end
    end
  end

  // PULSE GATING
  // The first GATE_PERIOD - 1 pulses after inj_en rises are never skipped: they
  // pull the tank in from its start error, which one pulse at 90 degrees cannot
  // do, and give the tracker a measured polarity for its first skipped cycle.
  // After that first skip, while the tracker acquires, every other pulse is
  // skipped, which doubles its decision rate; then one pulse in GATE_PERIOD.
  logic                   skipped_once;
  logic                   fast;
  logic [PHASE_WIDTH-1:0] phase_last;
  logic [PHASE_WIDTH-1:0] phase_gate;

  assign fast       = acquiring && skipped_once;
  assign phase_last = fast ? PHASE_ONE : PHASE_LAST;
  assign phase_gate = fast ? '0 : PHASE_GATE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= '0;
      gate         <= 1'b0;
      skipped_once <= 1'b0;
    end else if (!inj_en) begin
      phase        <= '0;
      gate         <= 1'b0;
      skipped_once <= 1'b0;
    end else begin
      phase        <= (phase >= phase_last) ? '0 : phase + 1'b1;
      gate         <= (phase == phase_gate);
      skipped_once <= skipped_once || gate;
    end
  end

  // Both samplers hold their decision of edge k until the strobe of edge k+1,
  // so the validity of what is read at edge k+1 is what gated edge k.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      polarity_valid <= 1'b0;
      early_valid    <= 1'b0;
    end else begin
      polarity_valid <= inj_en && !gate;
      early_valid    <= gate;
    end
  end

  // DIVIDER RATIO
  // A refused ratio keeps the last valid one, and the error stays set until reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio_applied <= RATIO_DEFAULT;
      ratio_error   <= 1'b0;
    end else if (ratio >= RATIO_MIN && ratio <= RATIO_MAX) begin
      ratio_applied <= ratio;
    end else begin
      ratio_error <= 1'b1;
    end
  end

  assign div_p = ratio_applied[4:1];
  assign div_s = ratio_applied[0];

endmodule
