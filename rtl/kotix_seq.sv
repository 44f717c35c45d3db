// Test sequencer of the Kotix test pin. TEN low resets it to OFF, and with TEN high each rising
// TCK edge steps it through DRV_OFF, MAIN_OFF, VCAS, IQ_DRV, IQ_MAIN, VB_MAIN, DET and DREF and back
// to OFF. The select lines are the decoded state gated by TCK low, so every switch opens while TCK
// is high and the next one closes only after TCK falls. The stage-off lines come from flops, since
// they hold a stage's gate bias and must not glitch; the main stage stays off through VCAS.
module kotix_seq (
  input  logic       tck,
  input  logic       ten,
  output logic [5:0] sel,
  output logic       drv_off,
  output logic       main_off
);

  typedef enum logic [3:0] {
    OFF      = 4'd0,
    DRV_OFF  = 4'd1,
    MAIN_OFF = 4'd2,
    VCAS     = 4'd3,
    IQ_DRV   = 4'd4,
    IQ_MAIN  = 4'd5,
    VB_MAIN  = 4'd6,
    DET      = 4'd7,
    DREF     = 4'd8
  } state_t;

  state_t state;
  state_t state_next;
  logic [5:0] decoded;

  always_comb begin
    case (state)
      OFF:      state_next = DRV_OFF;
      DRV_OFF:  state_next = MAIN_OFF;
      MAIN_OFF: state_next = VCAS;
      VCAS:     state_next = IQ_DRV;
      IQ_DRV:   state_next = IQ_MAIN;
      IQ_MAIN:  state_next = VB_MAIN;
      VB_MAIN:  state_next = DET;
      DET:      state_next = DREF;
      default:  state_next = OFF;
    endcase
  end

  always_ff @(posedge tck or negedge ten) begin
    if (!ten) begin
      state    <= OFF;
      drv_off  <= 1'b0;
      main_off <= 1'b0;
    end else begin
      state    <= state_next;
      drv_off  <= (state_next == DRV_OFF);
      main_off <= (state_next == MAIN_OFF) || (state_next == VCAS);
    end
  end

  always_comb begin
    case (state)
      VCAS:    decoded = 6'b000100;
      IQ_DRV:  decoded = 6'b000001;
      IQ_MAIN: decoded = 6'b000010;
      VB_MAIN: decoded = 6'b001000;
      DET:     decoded = 6'b010000;
      DREF:    decoded = 6'b100000;
      default: decoded = 6'b000000;
    endcase
  end

  // The decode may glitch as the state changes; TCK is already high then and masks it.
  assign sel = tck ? 6'b000000 : decoded;

endmodule
