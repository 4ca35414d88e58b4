// Reset test of the calibration FSM: every output bit that is X or Z after the first reset is counted
`timescale 1ns / 100ps

module anicol_cal_reset_tb;

  localparam real PERIOD = 10.0;
  localparam real Q0_DELAY = 6.1;    // ss 85 C latch, rising edge to settled Q0

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_s = 1'bx;
  logic       q0 = 1'bx;
  logic       trim_ovr = 1'b0;
  logic [3:0] trim = 4'd0;
  wire  [3:0] code;
  wire        cal;
  wire  [1:0] rcell;
  wire        done_raw;

  logic       checking = 1'b0;
  integer     unknown = 0;
  integer     failures = 0;
  integer     edges = 0;
  integer     release_edge = 0;
  logic       clock_before_reset;

  anicol_cal dut (
      .clk(clk),
      .rst_s(rst_s),
      .q0(q0),
      .trim_ovr(trim_ovr),
      .trim(trim),
      .code(code),
      .cal(cal),
      .rcell(rcell),
      .done_raw(done_raw)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // Compare stand-in. A compare runs in each cycle whose rising edge finds CAL high, and Q0 answers
  // code below (9.5 + RCELL0) of 15, so the passes land at 9, 10, 9, 10 and average to 10.
  always @(posedge clk) begin
    if (rst_s === 1'b0 && cal === 1'b1) q0 <= #(Q0_DELAY) 2 * code < 19 + 2 * rcell[0];
  end

  always @(posedge clk) edges = edges + 1;

  // unknown outputs, at every change and at both clock edges
  function automatic integer unknown_bits(input logic [8:0] outputs);
    integer count = 0;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  always @(code or cal or rcell or done_raw or clk) begin
    if (checking) unknown = unknown + unknown_bits({code, cal, rcell, done_raw});
  end

  task automatic expect_value(input string what, input integer got, input integer want);
    if (got !== want) begin
      $display("FAIL %s: %0d, expected %0d", what, got, want);
      failures = failures + 1;
    end
  endtask

  // release after a rising edge, as the synchroniser does
  task automatic release_reset;
    @(posedge clk);
    #0.5 rst_s = 1'b0;
    release_edge = edges;
  endtask

  task automatic wait_done(input string what, output integer cycles);
    fork
      begin
        wait (done_raw === 1'b1);
      end
      begin
        repeat (80) @(posedge clk);
        $display("FAIL %s: DONE_RAW never rose", what);
        failures = failures + 1;
      end
    join_any
    disable fork;
    cycles = edges - release_edge;
  endtask

  integer cycles;

  initial begin
    if (!$value$plusargs("clock_before_reset=%d", clock_before_reset)) clock_before_reset = 1'b1;

    // power-up: flops unknown, with or without clock edges before the reset
    if (clock_before_reset) begin
      clock_on = 1'b1;
      #(3 * PERIOD) rst_s = 1'b0;
      #(3 * PERIOD);
    end
    #2 rst_s = 1'b1;
    checking = 1'b1;
    #(2 * PERIOD);
    if (!clock_before_reset) clock_on = 1'b1;
    #(2 * PERIOD);
    expect_value("code in reset", code, 8);
    expect_value("DONE_RAW in reset", done_raw, 0);

    // search
    release_reset();
    wait_done("search", cycles);
    $display("search_cycles %0d", cycles);
    expect_value("searched code", code, 10);

    // override from READY, a new TRIM under it, and the override removed
    @(posedge clk);
    #1 trim = 4'd5;
    trim_ovr = 1'b1;
    @(negedge clk);
    #1 expect_value("DONE_RAW after TRIM_OVR rose", done_raw, 0);
    release_edge = edges;
    wait_done("override", cycles);
    $display("override_cycles %0d", cycles);
    expect_value("override code", code, 5);
    repeat (2) @(posedge clk);
    #1 trim = 4'd3;
    @(negedge clk);
    #1 expect_value("DONE_RAW after a TRIM change", done_raw, 0);
    wait_done("new trim", cycles);
    expect_value("new trim code", code, 3);
    repeat (2) @(posedge clk);
    #1 trim_ovr = 1'b0;
    @(negedge clk);
    #1 expect_value("DONE_RAW after TRIM_OVR fell", done_raw, 0);
    wait_done("search after the override", cycles);
    expect_value("code after the override", code, 10);

    // power-down in the middle of a search, then a reset release with TRIM_OVR high
    repeat (3) @(posedge clk);
    #4 rst_s = 1'b1;
    #(2 * PERIOD);
    release_reset();
    repeat (20) @(posedge clk);
    #4 rst_s = 1'b1;
    #1 expect_value("code in power-down", code, 8);
    expect_value("CAL in power-down", cal, 0);
    expect_value("DONE_RAW in power-down", done_raw, 0);
    #(4 * PERIOD) trim_ovr = 1'b1;
    release_reset();
    wait_done("override at release", cycles);
    $display("override_release_cycles %0d", cycles);
    expect_value("code at release under override", code, 3);
    #(4 * PERIOD) rst_s = 1'b1;
    #(4 * PERIOD);

    $display("unknown_outputs %0d", unknown);
    $display("failures %0d", failures);
    $finish;
  end

endmodule
