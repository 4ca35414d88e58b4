// Calibration FSM for the Anicol reference DAC.
// After reset release the DAC core runs continuously while DONE is low, so the FSM first waits a
// few cycles for VREFN to settle, then runs four successive-approximation passes, one per replica 1
// cell, and averages their codes with rounding. The passes go bit by bit together: the four
// compares of one bit run in consecutive cycles, one per pass, and two cycles without a compare let
// VREFN settle on the next bit's code before its first compare. The control starts a compare at
// each rising edge that finds CAL high, Q0 is taken at the next rising edge, a whole period later,
// and CODE, CAL and RCELL change only at the falling edge. With TRIM_OVR set the search is skipped
// and TRIM is used after four settling compares.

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

  localparam logic [1:0] WARM_EDGES = 2'd3;
  localparam logic [1:0] FINISH_EDGES = 2'd2;
  localparam logic [2:0] FIRST_COMPARE = 3'd2;
  localparam logic [2:0] LAST_SLOT = 3'd5;

  typedef enum logic [2:0] {
    START,
    WARM,
    SETTLE,
    SEARCH,
    DRAIN,
    FINISH,
    READY
  } state_t;

  state_t     state;
  logic       override;
  logic [1:0] settled;
  logic [1:0] level;
  logic [2:0] slot;
  // what a cycle of the search does, {compare, pass, trial}, for the running cycle and the one before
  logic [4:0] running;
  logic [4:0] earlier;
  logic [3:0] held [0:3];
  logic [5:0] sum;
  logic       q0_taken;

  // the compare two cycles back, whose Q0 the last rising edge took
  logic [3:0] kept;
  logic [3:0] decided;
  logic [5:0] total;

  logic       earlier_compare;
  logic [1:0] earlier_pass;
  logic [1:0] earlier_trial;

  assign {earlier_compare, earlier_pass, earlier_trial} = earlier;
  assign kept = held[earlier_pass];
  assign decided = q0_taken ? kept | (4'b0001 << earlier_trial) : kept & ~(4'b0001 << earlier_trial);
  assign total = sum + (earlier_compare && earlier_trial == 2'd0 ? 6'(decided) : 6'd0);

  // this cycle: slots 0 and 1 settle VREFN on pass 0's code for the bit, slots 2 to 5 compare passes
  // 0 to 3
  logic       now_compare;
  logic [1:0] now_pass;
  logic [3:0] now_code;

  assign now_compare = slot >= FIRST_COMPARE;
  assign now_pass = now_compare ? 2'(slot - FIRST_COMPARE) : 2'd0;
  assign now_code = level == 2'd3 ? 4'd8 : held[now_pass] | (4'b0001 << level);

  // Q0 of the compare that started at the previous rising edge
  always_ff @(posedge clk or posedge rst_s) begin
    if (rst_s) q0_taken <= 1'b0;
    else q0_taken <= q0;
  end

  always_ff @(negedge clk or posedge rst_s) begin
    if (rst_s) begin
      state <= START;
      override <= 1'b0;
      code <= 4'd8;
      cal <= 1'b0;
      rcell <= 2'd0;
      done_raw <= 1'b0;
      settled <= 2'd0;
      level <= 2'd3;
      slot <= FIRST_COMPARE;
      running <= 5'd0;
      earlier <= 5'd0;
      for (int index = 0; index < 4; index++) held[index] <= 4'd8;
      sum <= 6'd0;
    end else if (trim_ovr && (state == WARM || state == SEARCH || state == DRAIN || state == FINISH)) begin
      // TRIM_OVR rising during the search ends it and settles TRIM
      override <= 1'b1;
      code <= trim;
      cal <= 1'b1;
      settled <= 2'd0;
      state <= SETTLE;
    end else begin
      case (state)

        // first falling edge after release
        START: begin
          override <= trim_ovr;
          code <= trim_ovr ? trim : 4'd8;
          cal <= trim_ovr;
          settled <= 2'd0;
          if (trim_ovr) state <= SETTLE;
          else state <= WARM;
        end

        // VREFN settles at code 8 with no compare; the first bit needs no settling cycle
        WARM: begin
          if (settled != WARM_EDGES - 2'd1) begin
            settled <= settled + 2'd1;
          end else begin
            for (int index = 0; index < 4; index++) held[index] <= 4'd8;
            sum <= 6'd0;
            level <= 2'd3;
            slot <= FIRST_COMPARE;
            running <= 5'd0;
            earlier <= 5'd0;
            state <= SEARCH;
          end
        end

        // settling compares under the override, results ignored
        SETTLE: begin
          if (trim_ovr != override || (override && trim != code)) begin
            override <= trim_ovr;
            code <= trim_ovr ? trim : 4'd8;
            cal <= trim_ovr;
            settled <= 2'd0;
            if (!trim_ovr) state <= WARM;
          end else if (settled != 2'd3) begin
            settled <= settled + 2'd1;
          end else begin
            cal <= 1'b0;
            done_raw <= 1'b1;
            state <= READY;
          end
        end

        // Each edge takes the result of the compare two cycles back into its pass and sets up the
        // next cycle. In SEARCH that cycle is a slot of the search, in DRAIN it has no compare.
        SEARCH, DRAIN: begin
          if (earlier_compare) held[earlier_pass] <= decided;
          sum <= total;
          earlier <= running;
          if (state == SEARCH) begin
            running <= {now_compare, now_pass, level};
            code <= now_code;
            cal <= now_compare;
            if (now_compare) rcell <= now_pass;
            if (slot != LAST_SLOT) begin
              slot <= slot + 3'd1;
            end else if (level != 2'd0) begin
              slot <= 3'd0;
              level <= level - 2'd1;
            end else begin
              state <= DRAIN;
            end
          end else begin
            running <= 5'd0;
            cal <= 1'b0;
            if (!running[4]) begin
              code <= 4'((total + 6'd2) >> 2);
              settled <= 2'd0;
              state <= FINISH;
            end
          end
        end

        // the averaged code settles on VREFN before DONE_RAW rises
        FINISH: begin
          if (settled != FINISH_EDGES - 2'd1) begin
            settled <= settled + 2'd1;
          end else begin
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
            cal <= trim_ovr;
            done_raw <= 1'b0;
            settled <= 2'd0;
            if (trim_ovr) state <= SETTLE;
            else state <= WARM;
          end
        end

        default: state <= START;
      endcase
    end
  end

endmodule
