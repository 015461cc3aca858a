`timescale 1ns/1ps

// Four instances share the clock: the default settle time, a short one, and a
// longer gating period, all without the acquisition gear, and a fourth with
// the default gear of four decisions. Edge 1 is the first rising edge after
// reset release.
module test_gate;

  localparam int CASES = 4;

  function automatic int settle_of(input int i);
    return i == 0 ? 256 : i == 1 ? 5 : 3;
  endfunction

  function automatic int period_of(input int i);
    return i == 2 ? 6 : 4;
  endfunction

  function automatic int shift_of(input int i);
    return i == 3 ? 4 : 0;
  endfunction

  // Gate high after edge enable + since. The first skip follows period - 1
  // pulses; then, while acquiring, every other pulse is skipped. The skip set up
  // at the edge of the last acquiring decision is kept, and the tracking pattern
  // continues from there.
  function automatic bit gate_expected(input int i, input int since);
    int first;
    int last_fast;
    first = period_of(i) - 1;
    if (since < first)
      return 1'b0;
    if (shift_of(i) == 0)
      return (since - first) % period_of(i) == 0;
    last_fast = first + 2 * shift_of(i) + 2;
    if (since <= last_fast)
      return (since - first) % 2 == 0;
    return (since - last_fast) % period_of(i) == 0;
  endfunction

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd_early = 1'b0;
  logic pd_polarity = 1'b0;

  logic [CASES-1:0] osc_en, inj_en, gate;

  int errors = 0;
  int gates_seen[CASES] = '{0, 0, 0, 0};

  for (genvar i = 0; i < CASES; i++) begin : cases
    dorilo_ctrl #(
        .SETTLE_CYCLES(settle_of(i)),
        .GATE_PERIOD  (period_of(i)),
        .ACQUIRE_SHIFT(shift_of(i))
    ) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .pd_early   (pd_early),
        .pd_polarity(pd_polarity),
        .preset_band(6'd10),
        .preset_fine(10'd300),
        .ratio      (5'd16),
        .osc_en     (osc_en[i]),
        .inj_en     (inj_en[i]),
        .gate       (gate[i]),
        .width      (),
        .trim       (),
        .hold       (),
        .band       (),
        .fine       (),
        .div_p      (),
        .div_s      (),
        .div_sync   (),
        .locked     (),
        .ratio_error(),
        .fine_limit ()
    );
  end

  always #2 clk = ~clk;

  // pd_early toggles every cycle to show that gating ignores the samplers'
  // values; only the number of decisions moves the gear
  initial begin
    int enable_edge;
    int since;
    bit expected;

    #0.05 rst_n = 1'b0;
    #0.95 rst_n = 1'b1;
    for (int edge_number = 1; edge_number <= 256 + 1 + 80; edge_number++) begin
      @(posedge clk);
      #0.03 pd_early = ~pd_early;
      #0.07;
      for (int i = 0; i < CASES; i++) begin
        enable_edge = 1 + settle_of(i);
        since = edge_number - enable_edge;
        expected = gate_expected(i, since);
        if (osc_en[i] !== 1'b1) begin
          errors++;
          $display("  case %0d edge %0d: osc_en is %b", i, edge_number, osc_en[i]);
        end
        if (inj_en[i] !== (edge_number >= enable_edge)) begin
          errors++;
          $display("  case %0d edge %0d: inj_en is %b", i, edge_number, inj_en[i]);
        end
        if (gate[i] !== expected) begin
          errors++;
          $display("  case %0d edge %0d: gate is %b, expected %b", i, edge_number, gate[i], expected);
        end
        if (gate[i] === 1'b1)
          gates_seen[i]++;
      end
    end

    for (int i = 0; i < CASES; i++)
      if (gates_seen[i] < 10) begin
        errors++;
        $display("  case %0d: only %0d gated cycles seen", i, gates_seen[i]);
      end

    if (errors == 0)
      $display("PASS test_gate");
    else
      $display("FAIL test_gate: %0d errors", errors);
    $finish;
  end

  initial begin
    #100000 $display("FAIL test_gate: time-out");
    $finish;
  end

endmodule
