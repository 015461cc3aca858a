`timescale 1ns/1ps

// Edge n is the n-th rising edge after inj_en rose. With one pulse in four
// skipped, pulses fall on edges n = 1, 2, 3, 5, 6, 7, 9, ... and the sample of
// edge n is read at edge n+1. The sampler model turns each scripted decision
// into pd_early through the polarity of the latest pulse.
module test_lock;

  localparam int SCENARIOS = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd_early = 1'b0;
  logic pd_polarity = 1'b0;

  logic inj_en, gate, locked, div_sync;

  int errors = 0;

  // without the acquisition gear, so that one pulse in four is skipped throughout
  dorilo_ctrl #(
      .SETTLE_CYCLES(4),
      .ACQUIRE_SHIFT(0)
  ) dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .pd_early   (pd_early),
      .pd_polarity(pd_polarity),
      .preset_band(6'd20),
      .preset_fine(10'd512),
      .ratio      (5'd16),
      .osc_en     (),
      .inj_en     (inj_en),
      .gate       (gate),
      .width      (),
      .trim       (),
      .hold       (),
      .band       (),
      .fine       (),
      .div_p      (),
      .div_s      (),
      .div_sync   (div_sync),
      .locked     (locked),
      .ratio_error(),
      .fine_limit ()
  );

  always #2 clk = ~clk;

  // SCENARIOS
  // 1: decisions alternate and polarity is steady, so lock comes with the
  //    eighth pulse read at edge 11. Pulse 13 flips the polarity (loss at 14)
  //    and starts the new count, which reaches 8 at edge 23. From skipped cycle
  //    20 every decision is early; the run reaches 64 at edge 21 + 63 x 4 = 273.
  // 2: flips at pulses 7 and 11 hold the count down while four equal decisions
  //    (edges 5 to 17) build a run of 4, which does not restart the count. The
  //    fifth decision differs and the count reaches 8 at edge 22.
  // 3: as 2, but the run grows to 7 (edges 21 to 29 restart the count). Without
  //    the run rule the lock would come at edge 26. The run breaks at edge 33
  //    and the count reaches 8 at edge 39.
  function automatic int last_edge(input int scenario);
    case (scenario)
      1: return 300;
      2: return 40;
      default: return 50;
    endcase
  endfunction

  function automatic bit pulse_polarity(input int scenario, input int n);
    if (scenario == 1)
      return n <= 12;
    return n <= 6 || n >= 11;
  endfunction

  function automatic bit decision_early(input int scenario, input int n);
    case (scenario)
      1: return n >= 20 || n % 8 == 4;
      2: return n <= 16 || n % 8 == 0;
      default: return n <= 28 || n % 8 == 4;
    endcase
  endfunction

  function automatic bit expected_locked(input int scenario, input int n);
    case (scenario)
      1: return (n >= 11 && n < 14) || (n >= 23 && n < 273);
      2: return n >= 22;
      default: return n >= 39;
    endcase
  endfunction

  task automatic run_scenario(input int scenario);
    int n;
    bit pulsed;
    bit skipped;
    bit last_polarity;
    bit early;

    rst_n = 1'b0;
    #1 rst_n = 1'b1;

    n = 0;
    last_polarity = 1'b0;
    while (n < last_edge(scenario)) begin
      @(posedge clk);
      pulsed  = inj_en && !gate;
      skipped = inj_en && gate;
      if (inj_en)
        n++;

      #0.03;
      if (pulsed) begin
        last_polarity = pulse_polarity(scenario, n);
        pd_polarity   = last_polarity;
        pd_early      = 1'($urandom);
      end else if (skipped) begin
        early       = decision_early(scenario, n);
        pd_early    = early ? last_polarity : !last_polarity;
        pd_polarity = 1'($urandom);
      end else begin
        pd_early    = 1'($urandom);
        pd_polarity = 1'($urandom);
      end

      #0.07;
      if (skipped && n % 4 != 0) begin
        errors++;
        $display("  scenario %0d, edge %0d: skipped out of pattern", scenario, n);
      end
      if (locked !== expected_locked(scenario, n) || div_sync !== !expected_locked(scenario, n))
      begin
        errors++;
        $display("  scenario %0d, edge %0d: locked %b, div_sync %b", scenario, n, locked,
                 div_sync);
      end
    end
  endtask

  initial begin
    #0.05;
    for (int scenario = 1; scenario <= SCENARIOS; scenario++)
      run_scenario(scenario);

    if (errors == 0)
      $display("PASS test_lock");
    else
      $display("FAIL test_lock: %0d errors", errors);
    $finish;
  end

  initial begin
    #100000 $display("FAIL test_lock: time-out");
    $finish;
  end

endmodule
