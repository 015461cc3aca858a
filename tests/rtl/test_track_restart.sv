`timescale 1ns/1ps

// Drives dorilo_track alone, because only its enable input can fall without a
// reset: the gear halves down to 1 LSB at every decision, enable falls, and
// the first decision after enable rises again takes 16 LSB. While tracking, a
// run of three equal decisions moves by 2 LSB.
module test_track_restart;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       polarity_valid = 1'b0;
  logic       early_valid = 1'b0;
  logic       pd_polarity = 1'b1;
  logic       pd_early = 1'b0;
  logic [9:0] preset_fine = 10'd600;

  logic [9:0] fine;
  logic       fine_limit;
  logic       acquiring;

  int errors = 0;

  dorilo_track track (
      .clk           (clk),
      .rst_n         (rst_n),
      .enable        (enable),
      .polarity_valid(polarity_valid),
      .early_valid   (early_valid),
      .pd_polarity   (pd_polarity),
      .pd_early      (pd_early),
      .preset_band   (6'd12),
      .preset_fine   (preset_fine),
      .band          (),
      .fine          (fine),
      .fine_limit    (fine_limit),
      .polarity      (),
      .decision_valid(),
      .decision_early(),
      .acquiring     (acquiring)
  );

  always #2 clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $display("  %0.3f ns: %s, fine %0d", $realtime, what, fine);
    end
  endtask

  // Polarity is 1 throughout, so pd_early = 1 is an early decision.
  task automatic decide(input bit early, input int expected);
    @(negedge clk);
    early_valid = 1'b1;
    pd_early    = early;
    @(posedge clk);
    #0.1 early_valid = 1'b0;
    check(fine == 10'(expected) && fine_limit == 1'b0,
          $sformatf("%s decision, expected %0d", early ? "early" : "late", expected));
  endtask

  initial begin
    #0.05 rst_n = 1'b0;
    #0.95 rst_n = 1'b1;
    @(negedge clk) polarity_valid = 1'b1;
    @(negedge clk) polarity_valid = 1'b0;

    // FIRST TRACKING
    enable = 1'b1;
    #0.1 check(acquiring == 1'b1, "not acquiring at enable");
    decide(1'b1, 584);
    decide(1'b0, 592);
    decide(1'b1, 588);
    check(acquiring == 1'b1, "acquisition ended after three decisions");
    decide(1'b0, 590);
    check(acquiring == 1'b0, "still acquiring after four decisions");
    decide(1'b1, 589);
    decide(1'b0, 590);
    decide(1'b0, 591);

    // ENABLE LOW, DECISIONS IGNORED
    @(negedge clk) enable = 1'b0;
    #0.1 check(acquiring == 1'b0, "acquiring while enable is low");
    decide(1'b1, 600);
    decide(1'b1, 600);

    // SECOND TRACKING
    // Equal decisions halve the step as well. Once tracking, the third equal
    // decision in a row and those after it move by two, and a reversal by one.
    @(negedge clk) enable = 1'b1;
    decide(1'b1, 584);
    decide(1'b1, 576);
    decide(1'b0, 580);
    decide(1'b0, 582);
    decide(1'b0, 584);
    decide(1'b0, 586);
    decide(1'b1, 585);
    decide(1'b1, 584);
    decide(1'b1, 582);

    if (errors == 0)
      $display("PASS test_track_restart");
    else
      $display("FAIL test_track_restart: %0d errors", errors);
    $finish;
  end

  initial begin
    #10000 $display("FAIL test_track_restart: time-out");
    $finish;
  end

endmodule
