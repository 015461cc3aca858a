`timescale 1ns/1ps

module test_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd_early = 1'bx;
  logic       pd_polarity = 1'bx;
  logic [5:0] preset_band = 6'd45;
  logic [9:0] preset_fine = 10'd700;
  logic [4:0] ratio = 5'd14;

  logic       osc_en, inj_en, gate, hold, div_s, div_sync, locked, ratio_error, fine_limit;
  logic [1:0] width;
  logic [3:0] trim, div_p;
  logic [5:0] band;
  logic [9:0] fine;

  int errors = 0;

  dorilo_ctrl #(.SETTLE_CYCLES(4)) dut (.*);

  always #2 clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $display("  %0.3f ns: %s", $realtime, what);
    end
  endtask

  // Icarus 13 returns 1 from $isunknown on a concatenation of nets even when
  // every bit is known, so the reduction XOR carries any X or Z instead.
  task automatic check_known(input string when);
    check((^{osc_en, inj_en, gate, width, trim, hold, band, fine, div_p, div_s,
             div_sync, locked, ratio_error, fine_limit}) !== 1'bx,
          {"unknown output ", when});
  endtask

  task automatic check_reset_values(input string when);
    check_known(when);
    check(osc_en == 1'b0 && inj_en == 1'b0 && gate == 1'b0, {"enables not clear ", when});
    check(width == 2'b10 && trim == 4'd8 && hold == 1'b0, {"fixed settings wrong ", when});
    check(band == preset_band && fine == preset_fine, {"codes differ from presets ", when});
    check(div_p == 4'd8 && div_s == 1'b0, {"divider not at the default 16 ", when});
    check(div_sync == 1'b1 && locked == 1'b0, {"sync or lock wrong ", when});
    check(ratio_error == 1'b0 && fine_limit == 1'b0, {"flags set ", when});
  endtask

  initial begin
    // POWER-UP RESET WITH UNKNOWN SAMPLERS
    #0.05 rst_n = 1'b0;
    #0.05 check_reset_values("at power-up reset");
    preset_fine = 10'd701;
    #0.1 check(fine == 10'd701, "fine does not follow the preset in reset");
    @(posedge clk);
    #0.1 check_reset_values("after a clock edge in reset");

    // RELEASE
    #0.9 rst_n = 1'b1;
    @(posedge clk);
    #0.1 check_known("after the first edge");
    check(osc_en == 1'b1, "osc_en not set at the first edge");
    check(div_p == 4'd7 && div_s == 1'b0, "ratio 14 not applied at the first edge");

    // RUN WITH RANDOM SAMPLERS
    repeat (40) begin
      @(posedge clk);
      #0.03 pd_early = 1'($urandom);
      pd_polarity = 1'($urandom);
      #0.07 check_known("while running");
    end
    check(inj_en == 1'b1, "injection not enabled after 40 cycles");

    // ASYNCHRONOUS RESET
    @(negedge clk);
    rst_n = 1'b0;
    #0.1 check_reset_values("just after an asynchronous reset");

    if (errors == 0)
      $display("PASS test_reset");
    else
      $display("FAIL test_reset: %0d errors", errors);
    $finish;
  end

  initial begin
    #10000 $display("FAIL test_reset: time-out");
    $finish;
  end

endmodule
