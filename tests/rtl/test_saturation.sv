`timescale 1ns/1ps

// Two instances with gains 1 and 3 take four decisions from presets near each
// end of the fine range: three towards the end, then one away from it. The
// presets sit one acquisition step (16 and 48) from each end, so the first
// decision reaches the end unclipped, the next two clip, and the fourth moves
// back by an eighth of the first step.
module test_saturation;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd_early = 1'b0;
  logic       pd_polarity = 1'b1;
  logic [9:0] preset_fine[2];

  logic [1:0] inj_en, gate, fine_limit;
  logic [9:0] fine[2];

  int errors = 0;

  for (genvar i = 0; i < 2; i++) begin : cases
    dorilo_ctrl #(
        .SETTLE_CYCLES(4),
        .TRACK_GAIN   (i == 0 ? 1 : 3)
    ) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .pd_early   (pd_early),
        .pd_polarity(pd_polarity),
        .preset_band(6'd5),
        .preset_fine(preset_fine[i]),
        .ratio      (5'd16),
        .osc_en     (),
        .inj_en     (inj_en[i]),
        .gate       (gate[i]),
        .width      (),
        .trim       (),
        .hold       (),
        .band       (),
        .fine       (fine[i]),
        .div_p      (),
        .div_s      (),
        .div_sync   (),
        .locked     (),
        .ratio_error(),
        .fine_limit (fine_limit[i])
    );
  end

  always #2 clk = ~clk;

  // Polarity is 1 throughout, so pd_early = 1 is an early decision.
  task automatic run_end(input string name, input bit towards_early, input int preset_unit,
                         input int preset_triple, input logic [0:3][9:0] expected_unit,
                         input logic [0:3][9:0] expected_triple,
                         input logic [0:3] expected_limit);
    int decisions;
    bit skipped;

    preset_fine[0] = 10'(preset_unit);
    preset_fine[1] = 10'(preset_triple);
    rst_n = 1'b0;
    #1 rst_n = 1'b1;

    decisions = 0;
    skipped = 1'b0;
    while (decisions < 4) begin
      @(posedge clk);
      if (skipped)
        decisions++;
      skipped = inj_en[0] && gate[0];
      #0.03 pd_early = skipped ? (decisions < 3 ? towards_early : !towards_early) : 1'($urandom);
      #0.07;
      if (decisions > 0) begin
        if (fine[0] !== expected_unit[decisions-1] ||
            fine[1] !== expected_triple[decisions-1] ||
            fine_limit !== {2{expected_limit[decisions-1]}}) begin
          errors++;
          $display("  %s, decision %0d: fine %0d and %0d, fine_limit %b", name, decisions,
                   fine[0], fine[1], fine_limit);
        end
      end
    end
  endtask

  initial begin
    #0.05;
    run_end("low end", 1'b1, 16, 48, {10'd0, 10'd0, 10'd0, 10'd2}, {10'd0, 10'd0, 10'd0, 10'd6},
            4'b0110);
    run_end("high end", 1'b0, 1007, 975, {10'd1023, 10'd1023, 10'd1023, 10'd1021},
            {10'd1023, 10'd1023, 10'd1023, 10'd1017}, 4'b0110);

    if (errors == 0)
      $display("PASS test_saturation");
    else
      $display("FAIL test_saturation: %0d errors", errors);
    $finish;
  end

  initial begin
    #10000 $display("FAIL test_saturation: time-out");
    $finish;
  end

endmodule
