// Reset test of the sequencer, counting unknown outputs after reset.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic       rst_int, int_en, can_en, deint_en, done;
  logic [5:0] code;
  logic [15:0] act = 16'h0000;
  logic [15:0] act_held;

  sequencer dut (
      .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .act(act),
      .rst_int(rst_int), .int_en(int_en), .can_en(can_en), .deint_en(deint_en),
      .code(code), .done(done), .act_held(act_held)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Icarus misreads $isunknown on a concatenation, so the outputs are gathered in one vector.
  logic [26:0] outputs;
  assign outputs = {rst_int, int_en, can_en, deint_en, done, code, act_held};

  integer unknowns = 0;
  integer edges_checked = 0;
  logic   released = 1'b0;

  // Every output bit is checked on both clock edges once reset has been applied.
  always @(clk) begin
    if (released) begin
      edges_checked = edges_checked + 1;
      if ($isunknown(outputs)) begin
        unknowns = unknowns + 1;
        $display("%t: unknown output %b", $time, outputs);
      end
    end
  end

  task automatic apply_reset(input real low_time);
    rst_n = 1'b0;
    #(low_time);
    if ($isunknown(outputs)) begin
      unknowns = unknowns + 1;
      $display("%t: unknown output during reset", $time);
    end
    released = 1'b1;
    rst_n = 1'b1;
  endtask

  initial begin
    // power-up: inputs and state unknown until reset
    start = 1'bx;
    cmp = 1'bx;
    act = 16'hxxxx;
    #(PERIOD * 1.3);
    start = 1'b0;
    cmp = 1'b0;
    act = 16'hffff;
    apply_reset(PERIOD * 2.1);

    // a conversion with the comparator high for 12 strobes
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (34) @(negedge clk) cmp = 1'b1;
    @(negedge clk) cmp = 1'b0;
    repeat (10) @(negedge clk);

    // reset in the middle of the next conversion, released between clock edges, with act changed
    // while the latches hold
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cmp = 1'b1;
    repeat (10) @(negedge clk);
    act = 16'h5a3c;
    repeat (15) @(negedge clk);
    #(PERIOD * 0.3);
    apply_reset(PERIOD * 0.4);
    if (act_held !== act) begin
      unknowns = unknowns + 1;
      $display("latches not transparent after a reset in a conversion: act_held = %h", act_held);
    end
    repeat (4) @(negedge clk);
    if (rst_int !== 1'b1 || int_en !== 1'b0 || deint_en !== 1'b0 || done !== 1'b0) begin
      unknowns = unknowns + 1;
      $display("sequencer not idle after a reset in a conversion");
    end

    // the comparator unknown while idle must not reach the outputs
    cmp = 1'bx;
    repeat (5) @(negedge clk);
    cmp = 1'b0;
    repeat (70) @(negedge clk);

    $display("edges checked = %0d", edges_checked);
    $display("unknowns = %0d", unknowns);
    if (unknowns != 0 || edges_checked < 100) $fatal(1, "sequencer reset test failed");
    $finish;
  end

endmodule
