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
    output logic       rdy      // 1 = calibrated on a checked code
);

  // ---------------------------------------------------------------- timing
  localparam int WAKE_CYCLES   = 20;  // bias, VREF and TIA settle (<= 1 us needed)
  localparam int SETTLE_CYCLES = 10;  // per bit: 9 cycles of settling, strobe on the 10th
  localparam int STROBE_CYCLE  = SETTLE_CYCLES - 2;  // STROBE high through the last cycle
  localparam int READ_CYCLE    = SETTLE_CYCLES - 1;  // CMP read as STROBE falls
  localparam int SEARCHES      = 3;   // searches before RDY is left low

  // ---------------------------------------------------------------- state
  // phase      cycles   PD ISO
  typedef enum logic [2:0] {
    S_SYNC,   // 2        1  1    EN through the synchroniser
    S_WAKE,   // 20       0  1    bias, VREF and TIA settle
    S_SAR,    // 7 x 10   0  1    trial bit, 9 settling, STROBE on the 10th
    S_CHECK,  // 2 x 10   0  1    code - 1 (CMP = 1), then code + 2 (CMP = 0)
    S_DONE    // -        0  0    gates reconnected; code held
  } state_t;

  state_t     state;
  logic [1:0] en_sync;   // two-flop synchroniser of EN
  logic [4:0] cnt;       // cycle in wake, in one bit or in one check step
  logic [2:0] bitn;      // bit under trial, MSB first
  logic       upper;     // check step: 0 at code - 1, 1 at code + 2
  logic [1:0] searches;  // searches finished, this one included once it ends
  logic [6:0] code_q;    // code found by the last search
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

  // ---------------------------------------------------------------- decisions
  // found: the code once bit 0 is read; checkable: it has a code - 1 and a code + 2
  logic [6:0] found;
  logic       checkable, read_now, last_search;
  assign found       = {trim_q[6:1], cmp};
  assign checkable   = (found >= 7'd1) && (found <= 7'd125);
  assign read_now    = (cnt == READ_CYCLE);
  assign last_search = (searches == SEARCHES - 1);

  // ---------------------------------------------------------------- sequencer
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      en_sync  <= 2'b00;
      state    <= S_SYNC;
      cnt      <= '0;
      bitn     <= 3'd6;
      upper    <= 1'b0;
      searches <= '0;
      code_q   <= 7'd0;
      pd_q     <= 1'b1;
      iso_q    <= 1'b1;
      strobe_q <= 1'b0;
      trim_q   <= 7'd0;
      rdy_q    <= 1'b0;
    end else begin
      en_sync  <= {en_sync[0], 1'b1};
      strobe_q <= 1'b0;

      // ten cycles a bit or a check step, STROBE on the last
      if (state == S_SAR || state == S_CHECK) begin
        strobe_q <= (cnt == STROBE_CYCLE);
        cnt      <= (cnt == SETTLE_CYCLES - 1) ? '0 : cnt + 1'b1;
      end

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
          if (read_now) begin
            // Sign chain (R3): codes above 64 source current into SUM and VO falls
            // as the code rises; CMP = 1 (VO above VREF) asks for more code.
            trim_q[bitn] <= cmp;  // keep the trial bit iff CMP = 1
            if (bitn != 3'd0) begin
              bitn              <= bitn - 1'b1;
              trim_q[bitn-1'b1] <= 1'b1;  // next trial bit
            end else begin
              code_q <= found;
              if (checkable) begin
                state  <= S_CHECK;
                upper  <= 1'b0;
                trim_q <= found - 7'd1;
              end else begin
                retry(found);
              end
            end
          end
        end

        S_CHECK: begin
          // An unknown CMP fails the step: the pass is the branch taken on a known value.
          if (read_now) begin
            if (!upper) begin
              if (cmp) begin
                upper  <= 1'b1;
                trim_q <= code_q + 7'd2;
              end else begin
                retry(code_q);
              end
            end else begin
              if (!cmp) begin
                state  <= S_DONE;
                iso_q  <= 1'b0;
                trim_q <= code_q;
                rdy_q  <= 1'b1;
              end else begin
                retry(code_q);
              end
            end
          end
        end

        default: ;  // S_DONE: code held until EN falls
      endcase
    end
  end

  // ---------------------------------------------------------------- failed check
  // a new search from the MSB, or after the last one a release with RDY low
  task automatic retry(input logic [6:0] code);
    upper <= 1'b0;
    if (last_search) begin
      state  <= S_DONE;
      iso_q  <= 1'b0;
      trim_q <= code;
    end else begin
      searches <= searches + 1'b1;
      state    <= S_SAR;
      bitn     <= 3'd6;
      trim_q   <= 7'b100_0000;
    end
  endtask

endmodule
