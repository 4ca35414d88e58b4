// Calibration FSM for the Anicol reference DAC.
// It runs on the falling clock edge, between accesses, and sets CODE, CAL and RCELL there. After
// reset release ten settling compares at code 8 bring the held reference up from 0 V, then four
// successive-approximation passes (one per replica 1 cell) run, each shown on CODE for one cycle.
// Their rounded average is settled by four more compares before DONE_RAW rises. With TRIM_OVR set
// the search is skipped and TRIM is used after the same ten settling compares.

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

  localparam logic [3:0] SETTLE_COMPARES = 4'd10;
  localparam logic [3:0] FINAL_COMPARES = 4'd4;
  localparam logic [3:0] MIDSCALE = 4'd8;

  typedef enum logic [2:0] {
    START,
    SETTLE,
    COMPARE,
    DECIDE,
    SHOW,
    FINISH,
    READY
  } state_t;

  state_t     state;
  logic       override;
  logic [1:0] trial;
  logic [1:0] pass;
  logic [5:0] sum;
  logic [3:0] settled;

  logic [3:0] trial_mask;
  logic [3:0] decided;
  logic [5:0] total;
  logic       retrim;

  assign trial_mask = 4'b0001 << trial;
  assign decided = q0 ? code : code & ~trial_mask;
  assign total = sum + 6'(decided);
  assign rcell = pass;
  assign retrim = trim_ovr != override || (override && trim != code);

  always_ff @(negedge clk or posedge rst_s) begin
    if (rst_s) begin
      state <= START;
      override <= 1'b0;
      code <= MIDSCALE;
      cal <= 1'b0;
      done_raw <= 1'b0;
      trial <= 2'd3;
      pass <= 2'd0;
      sum <= 6'd0;
      settled <= 4'd0;
    end else begin
      case (state)

        // first falling edge after release
        START: begin
          override <= trim_ovr;
          code <= trim_ovr ? trim : MIDSCALE;
          cal <= 1'b1;
          settled <= 4'd0;
          state <= SETTLE;
        end

        // Settling compares run back to back and their results are ignored. A new TRIM_OVR or
        // TRIM starts the count again, so the reference always settles on the code in use.
        SETTLE: begin
          if (retrim) begin
            override <= trim_ovr;
            code <= trim_ovr ? trim : MIDSCALE;
            settled <= 4'd0;
          end else if (settled != SETTLE_COMPARES - 4'd1) begin
            settled <= settled + 4'd1;
          end else if (override) begin
            cal <= 1'b0;
            done_raw <= 1'b1;
            state <= READY;
          end else begin
            trial <= 2'd3;
            pass <= 2'd0;
            sum <= 6'd0;
            state <= COMPARE;
          end
        end

        // A SAR compare started at the last rising edge. The next cycle runs no compare, so that
        // Q0 can settle for a whole period more before DECIDE takes it.
        COMPARE: begin
          cal <= 1'b0;
          state <= DECIDE;
        end

        DECIDE: begin
          if (trim_ovr) begin
            override <= 1'b1;
            code <= trim;
            cal <= 1'b1;
            settled <= 4'd0;
            state <= SETTLE;
          end else if (trial != 2'd0) begin
            code <= decided | (trial_mask >> 1);
            trial <= trial - 2'd1;
            cal <= 1'b1;
            state <= COMPARE;
          end else begin
            code <= decided;
            sum <= total;
            state <= SHOW;
          end
        end

        // the pass's code stays on CODE for one cycle without a compare
        SHOW: begin
          if (trim_ovr) begin
            override <= 1'b1;
            code <= trim;
            cal <= 1'b1;
            settled <= 4'd0;
            state <= SETTLE;
          end else if (pass != 2'd3) begin
            code <= MIDSCALE;
            trial <= 2'd3;
            pass <= pass + 2'd1;
            cal <= 1'b1;
            state <= COMPARE;
          end else begin
            code <= 4'((sum + 6'd2) >> 2);
            cal <= 1'b1;
            settled <= 4'd0;
            state <= FINISH;
          end
        end

        // The held reference still carries the last compare's code, so the average is settled
        // before DONE_RAW rises and the first read sees it.
        FINISH: begin
          if (trim_ovr) begin
            override <= 1'b1;
            code <= trim;
            settled <= 4'd0;
            state <= SETTLE;
          end else if (settled != FINAL_COMPARES - 4'd1) begin
            settled <= settled + 4'd1;
          end else begin
            cal <= 1'b0;
            done_raw <= 1'b1;
            state <= READY;
          end
        end

        // A change of TRIM_OVR, or of TRIM under override, drops DONE_RAW and settles the new code
        // before DONE_RAW can rise again, so no access reads on a reference still slewing.
        READY: begin
          if (retrim) begin
            override <= trim_ovr;
            code <= trim_ovr ? trim : MIDSCALE;
            cal <= 1'b1;
            done_raw <= 1'b0;
            pass <= 2'd0;
            settled <= 4'd0;
            state <= SETTLE;
          end
        end

        default: state <= START;
      endcase
    end
  end

endmodule
