// Self-checking testbench of the sequencer against an integrator model.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic       rst_int, int_en, can_en, deint_en, done;
  logic [5:0] code;
  logic [15:0] act = 16'hace1;
  logic [15:0] act_held;

  sequencer dut (
      .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .act(act),
      .rst_int(rst_int), .int_en(int_en), .can_en(can_en), .deint_en(deint_en),
      .code(code), .done(done), .act_held(act_held)
  );

  always #(PERIOD / 2) clk = ~clk;

  // INTEGRATOR AND COMPARATOR MODEL
  // vint is in counts above vth. The column with its keep-alive adds (2kg + 2)/16 a clock,
  // the cancel stack removes 1/8 and the reference removes 1, each over the clock in which
  // its enable was high. The cancel is taken a half clock at a time, because it can end on a
  // falling edge. The comparator decides on the value at the rising edge and holds it.
  real vint = 0.0;
  real column_step = 0.0;

  always @(posedge clk) begin
    if (rst_int) vint = 0.0;
    else begin
      if (int_en)   vint = vint + column_step;
      if (can_en)   vint = vint - 0.0625;
      if (deint_en) vint = vint - 1.0;
    end
    cmp <= #1 (vint > 0.0);
  end

  always @(negedge clk) begin
    if (!rst_int && can_en) vint = vint - 0.0625;
  end

  // ACTIVATIONS
  // act takes a new value on every falling edge, in every phase, from a 16-bit LFSR.
  always @(negedge clk) act <= {act[14:0], act[15] ^ act[13] ^ act[12] ^ act[10]};

  // CHECKS
  integer failures = 0;
  integer edge_count = -1;
  integer finish_edge = 0;
  integer expected_code = 0;
  logic   running = 1'b0;
  logic [15:0] act_captured;

  task automatic expect_outputs(input logic want_rst, input logic want_int, input logic want_can,
                                input logic want_deint, input logic want_done);
    if ({rst_int, int_en, can_en, deint_en, done} !==
        {want_rst, want_int, want_can, want_deint, want_done}) begin
      failures = failures + 1;
      $display("edge E%0d: rst_int int_en can_en deint_en done = %b%b%b%b%b, expected %b%b%b%b%b",
               edge_count, rst_int, int_en, can_en, deint_en, done,
               want_rst, want_int, want_can, want_deint, want_done);
    end
  endtask

  // Outputs are checked a quarter clock after each rising edge, and the cancel's end three
  // quarters after edge 20.
  always @(posedge clk) begin
    if (running && edge_count == 19) begin
      #(PERIOD * 0.75);
      if (can_en !== 1'b0) begin
        failures = failures + 1;
        $display("edge E20 + 3/4: can_en = %b, expected 0", can_en);
      end
      #(PERIOD * 0.25);
    end
  end

  task automatic expect_held(input logic [15:0] want, input string phase);
    if (act_held !== want) begin
      failures = failures + 1;
      $display("edge E%0d: act_held = %h, expected %h (%s)", edge_count, act_held, want, phase);
    end
  endtask

  // act_held must follow act before integration and from done on, and hold the value that act
  // had at the first integration edge (E6) in between.
  always @(posedge clk) begin
    #(PERIOD / 4);
    if (running) begin
      edge_count = edge_count + 1;
      if (edge_count == 6) act_captured = act;
      if (edge_count < 6 || edge_count >= finish_edge) expect_held(act, "transparent");
      else                                             expect_held(act_captured, "held");

      if (edge_count < 6)                 expect_outputs(1, 0, 0, 0, 0);
      else if (edge_count < 8)            expect_outputs(0, 1, 0, 0, 0);
      else if (edge_count < 21)           expect_outputs(0, 1, 1, 0, 0);
      else if (edge_count < 22)           expect_outputs(0, 1, 0, 0, 0);
      else if (edge_count < finish_edge)  expect_outputs(0, 0, 0, 1, 0);
      else if (edge_count == finish_edge) begin
        expect_outputs(0, 0, 0, 0, 1);
        if (code !== expected_code[5:0]) begin
          failures = failures + 1;
          $display("code %0d at done, expected %0d", code, expected_code);
        end
      end else begin
        expect_outputs(1, 0, 0, 0, 0);
        if (edge_count > finish_edge + 3) running = 1'b0;
      end
    end else if (rst_n) expect_held(act, "idle");
  end

  // CONVERSION
  task automatic convert(input integer k, input real g, input bit extra_starts);
    real charge;
    charge = 2.0 * k * g + 2.0 - 12.5 / 8.0;
    column_step = (2.0 * k * g + 2.0) / 16.0;
    expected_code = $floor(charge);
    if (expected_code > 35) expected_code = 35;
    finish_edge = (expected_code + 24 > 58) ? 58 : expected_code + 24;

    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    running = 1'b1;
    edge_count = -1;
    @(negedge clk);
    start = 1'b0;

    if (extra_starts) begin
      repeat (9) @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      wait (done === 1'b1);
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      if (running !== 1'b1 || rst_int !== 1'b1) begin
        failures = failures + 1;
        $display("start in the done clock was not ignored");
      end
    end
    wait (running === 1'b0);
    repeat (2) @(negedge clk);
  endtask

  real gains[4] = '{1.0, 0.973, 1.006, 1.09};

  initial begin
    #(PERIOD * 2.3) rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // an idle sequencer must hold the integrator in reset
    if (rst_int !== 1'b1 || done !== 1'b0 || int_en !== 1'b0 || deint_en !== 1'b0) begin
      failures = failures + 1;
      $display("not idle after reset");
    end

    foreach (gains[i]) begin
      for (int k = 0; k <= 16; k++) convert(k, gains[i], (k % 5) == 2);
    end

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
