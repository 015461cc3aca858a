// Lock detector on the pulse polarity and on runs of equal tracker decisions.
module dorilo_lock (
    input  logic clk,
    input  logic rst_n,
    input  logic polarity_valid,
    input  logic pd_polarity,
    input  logic polarity,        // polarity of the pulse before this one
    input  logic decision_valid,
    input  logic decision_early,
    output logic locked,
    output logic div_sync
);

  localparam logic [3:0] LOCK_PULSES = 4'd8;
  localparam logic [6:0] RUN_LOCK    = 7'd4;
  localparam logic [6:0] RUN_LOSS    = 7'd64;

  logic [3:0] steady_count;
  logic [3:0] steady_next;
  logic [6:0] run_length;
  logic [6:0] run_next;
  logic       last_decision;
  logic       loss;
  logic       locked_next;

  // NEXT STATE
  always_comb begin
    steady_next = steady_count;
    run_next    = run_length;
    loss        = 1'b0;

    // The pulse that flipped counts as the first of the new polarity.
    if (polarity_valid) begin
      if (pd_polarity != polarity) begin
        steady_next = 4'd1;
        loss        = 1'b1;
      end else if (steady_count != LOCK_PULSES) begin
        steady_next = steady_count + 4'd1;
      end
    end

    // A run over RUN_LOCK restarts the count, but only RUN_LOSS drops the lock.
    if (decision_valid) begin
      if (run_length == '0 || decision_early != last_decision)
        run_next = 7'd1;
      else if (run_length != RUN_LOSS)
        run_next = run_length + 7'd1;

      if (run_next > RUN_LOCK)
        steady_next = 4'd0;
      if (run_next == RUN_LOSS)
        loss = 1'b1;
    end

    if (loss)
      locked_next = 1'b0;
    else if (steady_next == LOCK_PULSES && run_next <= RUN_LOCK)
      locked_next = 1'b1;
    else
      locked_next = locked;
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      steady_count  <= '0;
      run_length    <= '0;
      last_decision <= 1'b0;
      locked        <= 1'b0;
      div_sync      <= 1'b1;
    end else begin
      steady_count <= steady_next;
      run_length   <= run_next;
      if (decision_valid)
        last_decision <= decision_early;
      locked   <= locked_next;
      div_sync <= !locked_next;
    end
  end

endmodule
