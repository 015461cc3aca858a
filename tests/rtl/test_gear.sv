`timescale 1ns/1ps

// Two instances see the same samplers: the default gear (TRACK_GAIN 1 and
// ACQUIRE_SHIFT 4, first step 16) and TRACK_GAIN 2 with the same shift (first
// step 32, never under 2). Every decision halves the step down to TRACK_GAIN,
// whatever its sign. Each scenario starts from reset and scripts its decisions
// and the step each instance must take; the bench moves its expected codes by
// those steps and clips them at 0 and 1023. Edge n is the n-th rising edge
// after inj_en rose, and pulse polarities are random. The first skip comes at
// edge 4; while the gear is above TRACK_GAIN every other pulse is skipped
// (edges 6, 8, .., 14), then one in four (edges 18, 22, ..).
module test_gear;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd_early = 1'b0;
  logic       pd_polarity = 1'b0;
  logic [9:0] preset_fine = 10'd500;

  logic [1:0] inj_en, gate, fine_limit;
  logic [9:0] fine[2];

  int errors = 0;

  // SCRIPT
  bit early_script[$];
  int steps_default[$];
  int steps_small[$];

  dorilo_ctrl #(
      .SETTLE_CYCLES(4)
  ) dut_default (
      .clk        (clk),
      .rst_n      (rst_n),
      .pd_early   (pd_early),
      .pd_polarity(pd_polarity),
      .preset_band(6'd40),
      .preset_fine(preset_fine),
      .ratio      (5'd16),
      .osc_en     (),
      .inj_en     (inj_en[0]),
      .gate       (gate[0]),
      .width      (),
      .trim       (),
      .hold       (),
      .band       (),
      .fine       (fine[0]),
      .div_p      (),
      .div_s      (),
      .div_sync   (),
      .locked     (),
      .ratio_error(),
      .fine_limit (fine_limit[0])
  );

  dorilo_ctrl #(
      .SETTLE_CYCLES(4),
      .TRACK_GAIN   (2)
  ) dut_small (
      .clk        (clk),
      .rst_n      (rst_n),
      .pd_early   (pd_early),
      .pd_polarity(pd_polarity),
      .preset_band(6'd40),
      .preset_fine(preset_fine),
      .ratio      (5'd16),
      .osc_en     (),
      .inj_en     (inj_en[1]),
      .gate       (gate[1]),
      .width      (),
      .trim       (),
      .hold       (),
      .band       (),
      .fine       (fine[1]),
      .div_p      (),
      .div_s      (),
      .div_sync   (),
      .locked     (),
      .ratio_error(),
      .fine_limit (fine_limit[1])
  );

  always #2 clk = ~clk;

  function automatic bit skip_expected(input int n);
    if (n <= 14)
      return n >= 4 && n % 2 == 0;
    return n % 4 == 2;
  endfunction

  task automatic run_scenario(input string name, input int preset);
    int n;
    int decisions;
    int step;
    bit pulsed;
    bit skipped;
    bit decided;
    bit last_polarity;
    int expected[2];
    bit clipped[2];

    preset_fine = 10'(preset);
    rst_n = 1'b0;
    #1 rst_n = 1'b1;

    n = 0;
    decisions = 0;
    decided = 1'b0;
    last_polarity = 1'b0;
    expected = '{preset, preset};
    clipped = '{1'b0, 1'b0};
    while (decisions < early_script.size()) begin
      @(posedge clk);
      pulsed  = inj_en[0] && !gate[0];
      skipped = inj_en[0] && gate[0];
      if (inj_en[0])
        n++;

      // EXPECTED CODES
      if (decided) begin
        for (int i = 0; i < 2; i++) begin
          step = i == 0 ? steps_default[decisions] : steps_small[decisions];
          if (early_script[decisions]) begin
            clipped[i]  = expected[i] < step;
            expected[i] = clipped[i] ? 0 : expected[i] - step;
          end else begin
            clipped[i]  = expected[i] + step > 1023;
            expected[i] = clipped[i] ? 1023 : expected[i] + step;
          end
        end
        decisions++;
      end
      decided = skipped;

      // SAMPLERS
      #0.03;
      if (pulsed) begin
        last_polarity = 1'($urandom);
        pd_polarity   = last_polarity;
        pd_early      = 1'($urandom);
      end else if (skipped) begin
        pd_early    = early_script[decisions] ? last_polarity : !last_polarity;
        pd_polarity = 1'($urandom);
      end else begin
        pd_early    = 1'($urandom);
        pd_polarity = 1'($urandom);
      end

      #0.07;
      if (inj_en !== {inj_en[0], inj_en[0]} || gate !== {gate[0], gate[0]}) begin
        errors++;
        $display("  %s, edge %0d: the instances disagree on inj_en or gate", name, n);
      end
      if (inj_en[0] && skipped != skip_expected(n)) begin
        errors++;
        $display("  %s, edge %0d: skipped is %b, expected %b", name, n, skipped, skip_expected(n));
      end
      for (int i = 0; i < 2; i++)
        if (fine[i] !== 10'(expected[i]) || fine_limit[i] !== clipped[i]) begin
          errors++;
          $display("  %s, %s, edge %0d: fine %0d, fine_limit %b, expected %0d and %b", name,
                   i == 0 ? "default gear" : "small gear", n, fine[i], fine_limit[i],
                   expected[i], clipped[i]);
        end
    end
  endtask

  initial begin
    #0.05;

    // HALVING
    // Each decision halves the step, equal or not, down to TRACK_GAIN.
    early_script  = '{1, 1, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0};
    steps_default = '{16, 8, 4, 2, 1, 1, 1, 1, 1, 1, 1, 1, 1};
    steps_small   = '{32, 16, 8, 4, 2, 2, 2, 2, 2, 2, 2, 2, 2};
    run_scenario("halving", 500);

    // RESTART
    // The sequencer lowers inj_en only in reset, so the gear restarts there.
    early_script  = '{0, 0, 1};
    steps_default = '{16, 8, 4};
    steps_small   = '{32, 16, 8};
    run_scenario("restart after reset", 500);

    // SATURATION WITH A LARGE STEP
    // Default gear: 4, then 0 and 0 clipped, then 2. Small gear: 0 clipped three
    // times, then 4.
    early_script  = '{1, 1, 1, 0};
    steps_default = '{16, 8, 4, 2};
    steps_small   = '{32, 16, 8, 4};
    run_scenario("low end", 20);

    // Default gear: 1023 clipped three times, then 1021. Small gear: the same,
    // then 1019.
    early_script  = '{0, 0, 0, 1};
    run_scenario("high end", 1010);

    if (errors == 0)
      $display("PASS test_gear");
    else
      $display("FAIL test_gear: %0d errors", errors);
    $finish;
  end

  initial begin
    #10000 $display("FAIL test_gear: time-out");
    $finish;
  end

endmodule
