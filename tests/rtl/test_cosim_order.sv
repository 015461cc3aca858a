`timescale 1ns/1ps

// Checks the bit order that the co-simulation deck relies on. Deck bit i is
// the i-th node in the d_cosim output list, and the shim fills the vectors MSB
// first in the order they are declared.
module test_cosim_order;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd_early = 1'b0;
  logic        pd_polarity = 1'b1;
  logic [31:0] outputs_inverted;
  logic [2:0]  flags_inverted;
  logic [31:0] outputs_masked;
  logic [2:0]  flags_masked;

  localparam logic [31:0] OUTPUTS_MASK = 32'h8e5a_0f31;
  localparam logic [2:0]  FLAGS_MASK   = 3'b101;

  int errors = 0;

  dorilo_ctrl_cosim wrapper (
      .inputs_inverted (~{clk, rst_n, pd_early, pd_polarity}),
      .outputs_inverted(outputs_inverted),
      .flags_inverted  (flags_inverted)
  );

  // the same logic with some bits driven true
  dorilo_ctrl_cosim #(
      .OUTPUTS_TRUE(OUTPUTS_MASK),
      .FLAGS_TRUE  (FLAGS_MASK)
  ) masked (
      .inputs_inverted (~{clk, rst_n, pd_early, pd_polarity}),
      .outputs_inverted(outputs_masked),
      .flags_inverted  (flags_masked)
  );

  always #2 clk = ~clk;

  function automatic logic deck_bit(input int index);
    return index < 32 ? !outputs_inverted[31-index] : !flags_inverted[34-index];
  endfunction

  function automatic logic [34:0] deck_word();
    logic [34:0] word;
    for (int i = 0; i < 35; i++)
      word[34-i] = deck_bit(i);
    return word;
  endfunction

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $display("  %0.3f ns: %s", $realtime, what);
    end
  endtask

  initial begin
    int enable_edge;

    // RESET VALUES BY DECK BIT
    #0.05 rst_n = 1'b0;
    #0.05;
    check(deck_word() === {1'b0, 1'b0, 1'b0, 2'b10, 4'd8, 1'b0, 6'd32, 10'd512, 4'd8, 1'b0,
                           1'b1, 1'b0, 1'b0, 1'b0},
          "reset word differs from the documented order");
    check(deck_bit(16) === 1'b1 && deck_bit(25) === 1'b0, "fine9 or fine0 misplaced");
    check(deck_bit(26) === 1'b1 && deck_bit(31) === 1'b1, "div_p3 or div_sync misplaced");
    check((outputs_masked ^ OUTPUTS_MASK) === outputs_inverted && (flags_masked ^ FLAGS_MASK) === flags_inverted,
          "masked bits at reset are not the true levels");

    // RUNNING, BY NAME
    #0.9 rst_n = 1'b1;
    enable_edge = 0;
    for (int edge_number = 1; edge_number <= 30; edge_number++) begin
      @(posedge clk);
      #0.1;
      check(deck_bit(0) === wrapper.ctrl.osc_en, "deck bit 0 is not osc_en");
      check(deck_bit(1) === wrapper.ctrl.inj_en, "deck bit 1 is not inj_en");
      check(deck_bit(2) === wrapper.ctrl.gate, "deck bit 2 is not gate");
      check(deck_bit(32) === wrapper.ctrl.locked, "deck bit 32 is not locked");
      for (int i = 0; i < 10; i++)
        check(deck_bit(25 - i) === wrapper.ctrl.fine[i], "fine bits misplaced");
      check((outputs_masked ^ OUTPUTS_MASK) === outputs_inverted && (flags_masked ^ FLAGS_MASK) === flags_inverted,
            "masked bits are not the true levels");
      if (enable_edge == 0 && deck_bit(1) === 1'b1)
        enable_edge = edge_number;
    end
    check(enable_edge == 5, "inj_en did not rise four edges after osc_en");

    if (errors == 0)
      $display("PASS test_cosim_order");
    else
      $display("FAIL test_cosim_order: %0d errors", errors);
    $finish;
  end

  initial begin
    #10000 $display("FAIL test_cosim_order: time-out");
    $finish;
  end

endmodule
