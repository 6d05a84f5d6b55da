`timescale 1ns / 1ps

// Successive-approximation offset search for the two trim DACs of cromag.
// A rising start clears both codes. The first comparator decision picks the DAC
// that opposes the offset (cmp = 1 means outp is high, so code_n is trimmed),
// and the next seven decisions set that DAC's bits from the MSB, keeping each
// trial bit while the sign has not flipped. The comparator decides on the rising
// clock edge, so cmp is sampled and the codes move on the falling edge, and done
// rises with the eighth decision and holds the codes until the next search.
module cromag_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [6:0] code_p,
    output logic [6:0] code_n,
    output logic       done
);

  typedef enum logic [1:0] {
    IDLE,
    PICK,
    TRIAL
  } state_t;

  state_t     state;
  logic       use_n;
  logic [2:0] bit_index;
  logic       start_seen;
  logic       decided;
  logic       taken;
  logic [6:0] mask;
  logic [6:0] next_code;

  // The falling-edge logic acts only once per decision (decided differs from
  // taken). A clock that passes through x looks like two falling edges to a
  // simulator, and the second one must not step the search again.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) decided <= 1'b0;
    else decided <= ~taken;

  // keep or clear the trial bit, set the next one
  always_comb begin
    mask = 7'b1 << bit_index;
    next_code = use_n ? code_n : code_p;
    if (cmp != use_n) next_code = next_code & ~mask;
    if (bit_index != 3'd0) next_code = next_code | (mask >> 1);
  end

  // Sampled at every falling edge after the release, also one that acts on
  // nothing below. A start held high through reset is never seen low.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) start_seen <= 1'b1;
    else start_seen <= start;

  // Branch on cmp and start with if/else only, so that an unknown input takes
  // a defined branch in simulation and never reaches the outputs.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      taken      <= 1'b0;
      state      <= IDLE;
      use_n      <= 1'b0;
      bit_index  <= 3'd0;
      code_p     <= 7'd0;
      code_n     <= 7'd0;
      done       <= 1'b0;
    end else if (decided != taken) begin
      taken <= decided;

      case (state)
        IDLE:
        if (start && !start_seen) begin
          code_p <= 7'd0;
          code_n <= 7'd0;
          done   <= 1'b0;
          state  <= PICK;
        end

        PICK: begin
          if (cmp) begin
            use_n  <= 1'b1;
            code_n <= 7'b1000000;
          end else begin
            use_n  <= 1'b0;
            code_p <= 7'b1000000;
          end
          bit_index <= 3'd6;
          state     <= TRIAL;
        end

        default: begin
          if (use_n) code_n <= next_code;
          else code_p <= next_code;
          if (bit_index == 3'd0) begin
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            bit_index <= bit_index - 3'd1;
          end
        end
      endcase
    end

endmodule
