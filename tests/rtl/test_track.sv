`timescale 1ns/1ps

// Two instances with gains 3 and 1 see the same samplers. Pulse n is the n-th
// rising edge after inj_en rose. The sampler model puts random values in the
// cycles where a sampler output carries no meaning, and the opposite of the
// last pulse's polarity on pd_polarity in skipped cycles. Both instances run
// without the acquisition gear (ACQUIRE_SHIFT 0), so every decision moves by
// TRACK_GAIN and one pulse in four is skipped from the start.
module test_track;

  localparam logic [9:0] PRESET_FINE = 10'd500;
  localparam logic [5:0] PRESET_BAND = 6'd33;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd_early = 1'b0;
  logic pd_polarity = 1'b0;

  logic [1:0] inj_en, gate, fine_limit;
  logic [5:0] band[2];
  logic [9:0] fine[2];

  int errors = 0;

  for (genvar i = 0; i < 2; i++) begin : cases
    dorilo_ctrl #(
        .SETTLE_CYCLES(4),
        .TRACK_GAIN   (i == 0 ? 3 : 1),
        .ACQUIRE_SHIFT(0)
    ) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .pd_early   (pd_early),
        .pd_polarity(pd_polarity),
        .preset_band(PRESET_BAND),
        .preset_fine(PRESET_FINE),
        .ratio      (5'd16),
        .osc_en     (),
        .inj_en     (inj_en[i]),
        .gate       (gate[i]),
        .width      (),
        .trim       (),
        .hold       (),
        .band       (band[i]),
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

  // SCRIPT
  // The four combinations come in the skipped cycles 4 to 16. Skipped cycles
  // 20 and 24 check that the polarity is that of the latest pulse.
  function automatic bit pulse_polarity(input int n);
    if (n <= 8) return 1'b1;
    if (n <= 18) return 1'b0;
    if (n <= 22) return 1'b1;
    return 1'b0;
  endfunction

  function automatic bit skipped_early(input int n);
    case (n)
      4: return 1'b1;    // polarity 1, early
      8: return 1'b0;    // polarity 1, late
      12: return 1'b0;   // polarity 0, early
      16: return 1'b1;   // polarity 0, late
      20: return 1'b1;   // polarity 1 from pulse 19 alone, early
      default: return 1'b1;  // cycle 24: polarity 0 from pulse 23 alone, late
    endcase
  endfunction

  function automatic int fine_after(input int gain, input int skipped);
    case (skipped)
      4: return 500 - gain;
      8: return 500;
      12: return 500 - gain;
      16: return 500;
      20: return 500 - gain;
      default: return 500;
    endcase
  endfunction

  initial begin
    int n;
    bit pulsed;
    bit skipped;
    int last_skipped;
    bit last_polarity;
    int expected[2];

    n = 0;
    last_skipped = 0;
    expected = '{500, 500};

    #0.05 rst_n = 1'b0;
    #0.95 rst_n = 1'b1;

    while (n < 28) begin
      @(posedge clk);
      pulsed  = inj_en[0] && !gate[0];
      skipped = inj_en[0] && gate[0];
      if (inj_en[0])
        n++;

      #0.03;
      if (pulsed) begin
        last_polarity = pulse_polarity(n);
        pd_polarity   = last_polarity;
        pd_early      = 1'($urandom);
      end else if (skipped) begin
        pd_early    = skipped_early(n);
        pd_polarity = !last_polarity;
      end else begin
        pd_early    = 1'($urandom);
        pd_polarity = 1'($urandom);
      end

      #0.07;
      if (inj_en !== {inj_en[0], inj_en[0]} || gate !== {gate[0], gate[0]}) begin
        errors++;
        $display("  edge %0d: the instances disagree on inj_en or gate", n);
      end
      if (skipped && n % 4 != 0) begin
        errors++;
        $display("  edge %0d: skipped out of pattern", n);
      end
      if (last_skipped != 0) begin
        expected[0] = fine_after(3, last_skipped);
        expected[1] = fine_after(1, last_skipped);
      end
      last_skipped = skipped ? n : 0;

      for (int i = 0; i < 2; i++) begin
        if (fine[i] !== 10'(expected[i])) begin
          errors++;
          $display("  gain %0d, edge %0d: fine is %0d, expected %0d", i == 0 ? 3 : 1, n,
                   fine[i], expected[i]);
        end
        if (band[i] !== PRESET_BAND || fine_limit[i] !== 1'b0) begin
          errors++;
          $display("  gain %0d, edge %0d: band %0d, fine_limit %b", i == 0 ? 3 : 1, n, band[i],
                   fine_limit[i]);
        end
      end
    end

    if (errors == 0)
      $display("PASS test_track");
    else
      $display("FAIL test_track: %0d errors", errors);
    $finish;
  end

  initial begin
    #10000 $display("FAIL test_track: time-out");
    $finish;
  end

endmodule
