// Test sequencer of the Kotix test pin. TEN low resets it to OFF, and with TEN high each rising
// TCK edge steps it through IQ_DRV, IQ_MAIN, VCAS, VB_MAIN, DET and DREF and back to OFF. The
// select lines are the decoded state gated by TCK low, so every switch opens while TCK is high and
// the next one closes only after TCK falls; the tester measures while TCK is low.
module kotix_seq (
  input  logic       tck,
  input  logic       ten,
  output logic [5:0] sel
);

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    IQ_DRV  = 3'd1,
    IQ_MAIN = 3'd2,
    VCAS    = 3'd3,
    VB_MAIN = 3'd4,
    DET     = 3'd5,
    DREF    = 3'd6
  } state_t;

  state_t state;
  state_t state_next;
  logic [5:0] decoded;

  always_comb begin
    case (state)
      OFF:     state_next = IQ_DRV;
      IQ_DRV:  state_next = IQ_MAIN;
      IQ_MAIN: state_next = VCAS;
      VCAS:    state_next = VB_MAIN;
      VB_MAIN: state_next = DET;
      DET:     state_next = DREF;
      default: state_next = OFF;
    endcase
  end

  always_ff @(posedge tck or negedge ten) begin
    if (!ten)
      state <= OFF;
    else
      state <= state_next;
  end

  always_comb begin
    case (state)
      IQ_DRV:  decoded = 6'b000001;
      IQ_MAIN: decoded = 6'b000010;
      VCAS:    decoded = 6'b000100;
      VB_MAIN: decoded = 6'b001000;
      DET:     decoded = 6'b010000;
      DREF:    decoded = 6'b100000;
      default: decoded = 6'b000000;
    endcase
  end

  // The decode may glitch as the state changes; TCK is already high then and masks it.
  assign sel = tck ? 6'b000000 : decoded;

endmodule
