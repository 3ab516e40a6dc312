//------------------------------------------------------------------------------
// brisqm_ctrl.sv              wake-up sequencer and offset-trim search
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module brisqm_ctrl (
    input  logic       clk,     // 10 MHz, the only clock domain
    input  logic       en,      // 1 = run, 0 = power-down and reset (asynchronous)
    input  logic       porb,    // supply monitor: 0 = a supply not yet good, reset as EN = 0
    input  logic       cmp,     // comparator: 1 = VO above VREF; read at the end of STROBE
    output logic       pd,      // 1 = analog blocks powered down
    output logic       iso,     // 1 = squarer gates isolated from the pins, at their CM
    output logic       strobe,  // 1 = comparator evaluates (one clock of ten in the search)
    output logic [6:0] trim,    // DAC code, offset binary: 64 = no trim current
    output logic       rdy      // 1 = calibrated, final code inside 1..126
);

  // ---------------------------------------------------------------- timing
  localparam int WAKE_CYCLES   = 20;  // bias, VREF and TIA settle (<= 1 us needed)
  localparam int SETTLE_CYCLES = 10;  // per bit: 9 cycles of settling, strobe on the 10th

  // ---------------------------------------------------------------- state
  // phase      cycles   PD ISO
  typedef enum logic [1:0] {
    S_SYNC,  // 2        1  1    EN through the synchroniser
    S_WAKE,  // 20       0  1    bias, VREF and TIA settle
    S_SAR,   // 7 x 10   0  1    trial bit, 9 settling, STROBE on the 10th
    S_DONE   // -        0  0    gates reconnected; code held
  } state_t;

  state_t     state;
  logic [1:0] en_sync;  // two-flop synchroniser of EN
  logic [4:0] cnt;      // cycle in wake or in one bit
  logic [2:0] bitn;     // bit under trial, MSB first
  logic       pd_q, iso_q, strobe_q, rdy_q;
  logic [6:0] trim_q;

  // ---------------------------------------------------------------- reset
  // EN low or a supply not yet good: every flop reset at once
  logic run;
  assign run = en & porb;

  // ---------------------------------------------------------------- outputs
  // gated by the reset level: defined with no clock or edge (R9)
  assign pd     = pd_q | ~run;
  assign iso    = iso_q | ~run;
  assign strobe = strobe_q & run;
  assign trim   = trim_q & {7{run}};
  assign rdy    = rdy_q & run;

  // ---------------------------------------------------------------- sequencer
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      en_sync  <= 2'b00;
      state    <= S_SYNC;
      cnt      <= '0;
      bitn     <= 3'd6;
      pd_q     <= 1'b1;
      iso_q    <= 1'b1;
      strobe_q <= 1'b0;
      trim_q   <= 7'd0;
      rdy_q    <= 1'b0;
    end else begin
      en_sync <= {en_sync[0], 1'b1};
      case (state)
        S_SYNC: begin
          if (en_sync[1]) begin
            state <= S_WAKE;
            pd_q  <= 1'b0;
            cnt   <= '0;
          end
        end
        S_WAKE: begin
          if (cnt == WAKE_CYCLES - 1) begin
            state  <= S_SAR;
            cnt    <= '0;
            bitn   <= 3'd6;
            trim_q <= 7'b100_0000;  // first trial: the MSB
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_SAR: begin
          if (cnt == SETTLE_CYCLES - 2) begin
            strobe_q <= 1'b1;  // high through the bit's last cycle
            cnt      <= cnt + 1'b1;
          end else if (cnt == SETTLE_CYCLES - 1) begin
            strobe_q <= 1'b0;
            // Sign chain (R3): codes above 64 source current into SUM and VO falls
            // as the code rises; CMP = 1 (VO above VREF) asks for more code.
            trim_q[bitn] <= cmp;  // keep the trial bit iff CMP = 1
            cnt          <= '0;
            if (bitn == 3'd0) begin
              state <= S_DONE;
              iso_q <= 1'b0;
              // final code: bit 0 just decided; RDY iff inside 1..126 (R6)
              rdy_q <= ({trim_q[6:1], cmp} != 7'd0) && ({trim_q[6:1], cmp} != 7'd127);
            end else begin
              bitn              <= bitn - 1'b1;
              trim_q[bitn-1'b1] <= 1'b1;  // next trial bit
            end
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        default: ;  // S_DONE: code held until EN falls
      endcase
    end
  end

endmodule
