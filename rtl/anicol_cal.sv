// Calibration FSM for the Anicol reference DAC.
// It runs on the falling clock edge, between accesses: there it takes Q0 of the compare that the
// control started at the previous rising edge, and sets CODE, CAL and RCELL for the next one.
// After reset release one settling compare runs, then four successive-approximation passes (one per
// replica 1 cell) whose codes are averaged with rounding, and DONE_RAW rises. With TRIM_OVR set the
// search is skipped and TRIM is used after four settling compares, because a single compare left
// VREFN well short of its settled level and the first read could fail.

// The precision is coarse on purpose. Under d_cosim, ngspice can step back a few picoseconds after
// it has handed the model an edge; inside one time step of the model that is harmless, while a 1 ps
// step turns it into a time-reversal error.
`timescale 1ns / 100ps

module anicol_cal (
    input  logic       clk,
    input  logic       rst_s,
    input  logic       q0,
    input  logic       trim_ovr,
    input  logic [3:0] trim,
    output logic [3:0] code,
    output logic       cal,
    output logic [1:0] rcell,
    output logic       done_raw
);

  typedef enum logic [1:0] {
    START,
    SETTLE,
    SEARCH,
    READY
  } state_t;

  state_t     state;
  logic       override;
  logic [1:0] trial;
  logic [1:0] pass;
  logic [5:0] sum;
  logic [1:0] settled;

  logic [3:0] trial_mask;
  logic [3:0] decided;
  logic [5:0] total;

  assign trial_mask = 4'b0001 << trial;
  assign decided = q0 ? code : code & ~trial_mask;
  assign total = sum + 6'(decided);
  assign rcell = pass;

  always_ff @(negedge clk or posedge rst_s) begin
    if (rst_s) begin
      state <= START;
      override <= 1'b0;
      code <= 4'd8;
      cal <= 1'b0;
      done_raw <= 1'b0;
      trial <= 2'd3;
      pass <= 2'd0;
      sum <= 6'd0;
      settled <= 2'd0;
    end else begin
      case (state)

        // first falling edge after release
        START: begin
          override <= trim_ovr;
          code <= trim_ovr ? trim : 4'd8;
          cal <= 1'b1;
          state <= SETTLE;
        end

        // settling compare done, result ignored
        SETTLE: begin
          if (trim_ovr != override || (override && trim != code)) begin
            override <= trim_ovr;
            code <= trim_ovr ? trim : 4'd8;
            settled <= 2'd0;
          end else if (override && settled != 2'd3) begin
            settled <= settled + 2'd1;
          end else if (override) begin
            cal <= 1'b0;
            done_raw <= 1'b1;
            state <= READY;
          end else begin
            code <= 4'd8;
            trial <= 2'd3;
            pass <= 2'd0;
            sum <= 6'd0;
            state <= SEARCH;
          end
        end

        // one SAR step per compare
        SEARCH: begin
          if (trim_ovr) begin
            override <= 1'b1;
            code <= trim;
            settled <= 2'd0;
            state <= SETTLE;
          end else if (trial != 2'd0) begin
            code <= decided | (trial_mask >> 1);
            trial <= trial - 2'd1;
          end else if (pass != 2'd3) begin
            sum <= total;
            code <= 4'd8;
            trial <= 2'd3;
            pass <= pass + 2'd1;
          end else begin
            code <= 4'((total + 6'd2) >> 2);
            cal <= 1'b0;
            done_raw <= 1'b1;
            state <= READY;
          end
        end

        // A change of TRIM_OVR, or of TRIM under override, drops DONE_RAW and settles the new code
        // before DONE_RAW can rise again, so no access reads on a reference still slewing.
        READY: begin
          if (trim_ovr != override || (override && trim != code)) begin
            override <= trim_ovr;
            code <= trim_ovr ? trim : 4'd8;
            cal <= 1'b1;
            done_raw <= 1'b0;
            pass <= 2'd0;
            settled <= 2'd0;
            state <= SETTLE;
          end
        end

        default: state <= START;
      endcase
    end
  end

endmodule
