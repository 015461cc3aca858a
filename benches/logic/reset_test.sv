// Reset test: every output of dorilo_ctrl is known after reset, whatever the samplers say.
`timescale 1ns/1ps

module reset_test;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd_early = 1'bx;
  logic       pd_polarity = 1'bx;
  logic [5:0] preset_band = 6'd21;
  logic [9:0] preset_fine = 10'd613;
  logic [4:0] ratio = 5'd16;

  logic       osc_en, inj_en, gate, hold, div_s, div_sync, locked, ratio_error, fine_limit;
  logic [1:0] width;
  logic [3:0] trim, div_p;
  logic [5:0] band;
  logic [9:0] fine;

  dorilo_ctrl dut (.*);

  always #2 clk = ~clk;

  // Bits are tested one at a time, because Icarus gives $isunknown of a
  // concatenation of nets as 1 even when every bit is known.
  function automatic int unknown_bits();
    logic [42:0] outputs;
    int count = 0;
    outputs = {osc_en, inj_en, gate, width, trim, hold, band, fine, div_p, div_s, div_sync,
               locked, ratio_error, fine_limit};
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        count++;
    return count;
  endfunction

  int worst = 0;

  initial begin
    // Icarus does not fire an asynchronous reset that starts low at time 0, so it is pulsed.
    #0.05 rst_n = 1'b0;
    #0.05 worst = unknown_bits();
    repeat (3) @(posedge clk);
    #0.1 worst = worst > unknown_bits() ? worst : unknown_bits();
    #1 rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk);
      #0.1 worst = worst > unknown_bits() ? worst : unknown_bits();
    end
    $display("unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
