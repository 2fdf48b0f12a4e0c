// Dual-slope conversion sequencer and counter of the column read-out.
`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,     // asynchronous, active low
    input  logic        start,
    input  logic        cmp,       // comparator, high while the integrator is above vth
    input  logic [15:0] act,
    output logic        rst_int,
    output logic        int_en,
    output logic        can_en,
    output logic        deint_en,
    output logic [5:0]  code,
    output logic        done,
    output logic [15:0] act_held   // activations as the cells see them
);

  localparam logic [3:0] RESET_LOAD = 4'd10;   // 6 clocks to the wrap at 15
  localparam logic [5:0] LAST_COUNT = 6'd34;

  logic       settling;   // reset phase of a conversion
  logic [3:0] timer;
  logic       strobed;    // strobe j = 0 has passed
  logic       cmp_sampled;
  logic       can_run;    // cancel window in whole clocks
  logic       can_cut;    // last half clock of the window
  logic       act_open;   // latch gate, high while act_held follows act

  logic idle;
  logic timer_end;
  logic finish;

  assign idle      = rst_int && !settling;
  assign timer_end = (timer == 4'd15);
  assign finish    = deint_en && strobed && (!cmp_sampled || code == LAST_COUNT);

  // COMPARATOR SAMPLE
  // The comparator evaluates while clk is high and its latch holds through the low phase,
  // so the falling edge gives the logic half a clock to act on the decision.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cmp_sampled <= 1'b0;
    else        cmp_sampled <= cmp;
  end

  // CANCEL WINDOW
  // The window ends on the falling edge in its last clock. can_cut rises while can_run is high
  // and falls after it, so their AND cannot glitch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) can_cut <= 1'b0;
    else        can_cut <= int_en && timer == 4'd14;
  end

  assign can_en = can_run && !can_cut;

  // PHASES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_int  <= 1'b1;
      settling <= 1'b0;
      int_en   <= 1'b0;
      can_run  <= 1'b0;
      deint_en <= 1'b0;
      done     <= 1'b0;
      strobed  <= 1'b0;
      timer    <= 4'd0;
      act_open <= 1'b1;
    end else begin
      done <= 1'b0;

      if (idle && start) begin
        settling <= 1'b1;
        timer    <= RESET_LOAD;
      end

      if (settling || int_en) timer <= timer + 4'd1;

      if (settling && timer_end) begin
        settling <= 1'b0;
        rst_int  <= 1'b0;
        int_en   <= 1'b1;
        act_open <= 1'b0;
      end

      // The cancel stack runs from the third integration clock to the middle of the fifteenth,
      // 12.5 clocks against the keep-alive's 16. The seven sixteenths of a count that are left,
      // with the comparator's lag, place the trim, which stops at the first setting where
      // 32g + b reaches 32, about half a step above the integrator's 1.6 % gain deficit.
      if (int_en && timer == 4'd1) begin
        can_run  <= 1'b1;
      end

      if (int_en && timer == 4'd14) can_run <= 1'b0;

      if (int_en && timer_end) begin
        int_en   <= 1'b0;
        deint_en <= 1'b1;
      end

      if (deint_en) strobed <= 1'b1;

      if (finish) begin
        deint_en <= 1'b0;
        strobed  <= 1'b0;
        done     <= 1'b1;
        act_open <= 1'b1;
      end

      if (done) rst_int <= 1'b1;
    end
  end

  // ACTIVATION LATCHES
  // A cell that turns off during de-integration pulls charge from vb, which the reference stacks
  // share, so the activations are held from the first integration clock until done. The gate is
  // a single flip-flop, to avoid a glitch from decoded phase bits.
  always_latch begin
    if (act_open) act_held = act;
  end

  // COUNTER
  // code counts the strobes that still saw the integrator above vth and holds its value
  // from done until the next start.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                  code <= 6'd0;
    else if (idle && start)                      code <= 6'd0;
    else if (deint_en && strobed && cmp_sampled) code <= code + 6'd1;
  end

endmodule
