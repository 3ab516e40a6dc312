// brisqm_ctrl: wake-up sequencer and successive-approximation search of the offset trim.
//
// One clock domain (CLK, 10 MHz). EN is a level: EN = 0 resets every flop at once,
// asynchronously (power-down, all outputs defined with no clock, design review R9);
// EN = 1 is taken through a two-flop synchroniser, then the sequence of the plan runs:
//
//   phase     cycles   PD ISO  what happens
//   reset       -       1  1   EN = 0: bias, divider and mirror off; gates at VSSA
//   sync        2       1  1   EN synchronised
//   wake       20       0  1   bias, VREF and TIA settle
//   SAR     7 x 10      0  1   trial bit set, 9 cycles of settling, STROBE on the 10th;
//                              the bit is kept iff CMP = 1 (VO above VREF: more code needed)
//   release     -       0  0   gates reconnect; RDY = 1 iff the final code is in 1..126
//
// Sign chain (design review R3): DAC codes above 64 source current into SUM, so VO falls
// as the code rises; CMP = 1 means VO > VREF, so the code must go up: keep the bit.
// Every output is a flop, gated by EN itself: with EN low the outputs are defined by
// that level alone, even before any flop has seen a clock or an edge of EN (R9).

`timescale 1ns / 1ps

module brisqm_ctrl (
    input  logic       clk,
    input  logic       en,      // 1 = run, 0 = power-down and reset (asynchronous)
    input  logic       cmp,     // comparator: 1 = VO above VREF; read at the end of STROBE
    output logic       pd,      // 1 = analog blocks powered down
    output logic       iso,     // 1 = squarer gates isolated from the pins, tied to VREF
    output logic       strobe,  // 1 = comparator evaluates (one clock of ten in the search)
    output logic [6:0] trim,    // DAC code, offset binary: 64 = no trim current
    output logic       rdy      // 1 = calibrated, final code inside 1..126
);

  localparam int WAKE_CYCLES   = 20;  // bias, VREF and TIA settle (<= 1 us needed)
  localparam int SETTLE_CYCLES = 10;  // per bit: 9 cycles of settling, strobe on the 10th

  typedef enum logic [1:0] {
    S_SYNC,  // waiting for the synchronised EN
    S_WAKE,
    S_SAR,
    S_DONE
  } state_t;

  state_t     state;
  logic [1:0] en_sync;  // two-flop synchroniser of EN; reset by EN low
  logic [4:0] cnt;      // cycle count inside the wake phase or inside one bit
  logic [2:0] bitn;     // bit under trial, 6 (MSB) down to 0
  logic       pd_q, iso_q, strobe_q, rdy_q;
  logic [6:0] trim_q;

  // Level-based outputs: EN = 0 forces power-down whatever the flops hold.
  assign pd     = pd_q | ~en;
  assign iso    = iso_q | ~en;
  assign strobe = strobe_q & en;
  assign trim   = trim_q & {7{en}};
  assign rdy    = rdy_q & en;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_sync <= 2'b00;
      state   <= S_SYNC;
      cnt     <= '0;
      bitn    <= 3'd6;
      pd_q      <= 1'b1;
      iso_q     <= 1'b1;
      strobe_q  <= 1'b0;
      trim_q    <= 7'd0;
      rdy_q     <= 1'b0;
    end else begin
      en_sync <= {en_sync[0], 1'b1};
      case (state)
        S_SYNC: begin
          if (en_sync[1]) begin
            state <= S_WAKE;
            pd_q    <= 1'b0;
            cnt   <= '0;
          end
        end
        S_WAKE: begin
          if (cnt == WAKE_CYCLES - 1) begin
            state <= S_SAR;
            cnt   <= '0;
            bitn  <= 3'd6;
            trim_q  <= 7'b100_0000;  // first trial: the MSB
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_SAR: begin
          if (cnt == SETTLE_CYCLES - 2) begin
            strobe_q <= 1'b1;  // high through the last cycle of the bit
            cnt    <= cnt + 1'b1;
          end else if (cnt == SETTLE_CYCLES - 1) begin
            strobe_q     <= 1'b0;
            trim_q[bitn] <= cmp;  // keep the trial bit iff VO is still above VREF
            cnt        <= '0;
            if (bitn == 3'd0) begin
              state <= S_DONE;
              iso_q   <= 1'b0;
              // The final code is trim with bit 0 just decided.
              rdy_q   <= ({trim_q[6:1], cmp} != 7'd0) && ({trim_q[6:1], cmp} != 7'd127);
            end else begin
              bitn           <= bitn - 1'b1;
              trim_q[bitn-1'b1] <= 1'b1;  // next trial bit
            end
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        default: ;  // S_DONE: hold the code until EN falls
      endcase
    end
  end

endmodule
