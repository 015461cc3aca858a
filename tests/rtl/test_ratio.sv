`timescale 1ns/1ps

module test_ratio;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [4:0] ratio = 5'd19;

  logic [3:0] div_p;
  logic       div_s, ratio_error;

  int errors = 0;

  dorilo_ctrl dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .pd_early   (1'b0),
      .pd_polarity(1'b0),
      .preset_band(6'd0),
      .preset_fine(10'd0),
      .ratio      (ratio),
      .osc_en     (),
      .inj_en     (),
      .gate       (),
      .width      (),
      .trim       (),
      .hold       (),
      .band       (),
      .fine       (),
      .div_p      (div_p),
      .div_s      (div_s),
      .div_sync   (),
      .locked     (),
      .ratio_error(ratio_error),
      .fine_limit ()
  );

  always #2 clk = ~clk;

  task automatic apply(input int value, input int expected_ratio, input bit expected_error);
    @(negedge clk) ratio = 5'(value);
    @(posedge clk) #0.1;
    if (2 * div_p + div_s !== expected_ratio || ratio_error !== expected_error) begin
      errors++;
      $display("  ratio %0d: N = 2 x %0d + %0d, ratio_error %b", value, div_p, div_s,
               ratio_error);
    end
  endtask

  task automatic restart(input int value);
    ratio = 5'(value);
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
  endtask

  initial begin
    // REFUSED FROM RESET
    #0.05 restart(19);
    apply(19, 16, 1'b1);
    apply(19, 16, 1'b1);

    // ACCEPTED AFTER A REFUSAL, ERROR KEPT
    apply(13, 13, 1'b1);
    apply(19, 13, 1'b1);
    apply(11, 13, 1'b1);
    apply(0, 13, 1'b1);
    apply(31, 13, 1'b1);

    // EVERY VALID RATIO
    restart(12);
    for (int value = 12; value <= 18; value++)
      apply(value, value, 1'b0);
    apply(19, 18, 1'b1);

    if (errors == 0)
      $display("PASS test_ratio");
    else
      $display("FAIL test_ratio: %0d errors", errors);
    $finish;
  end

  initial begin
    #10000 $display("FAIL test_ratio: time-out");
    $finish;
  end

endmodule
