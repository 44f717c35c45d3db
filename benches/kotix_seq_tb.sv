// Self-checking bench of the test sequencer: prints its failed checks as "failures = N"
`timescale 1ns / 1ps

module kotix_seq_tb;

  localparam realtime QUARTER = 25ns;
  localparam realtime SETTLE = 10ps;
  localparam int STATES = 9;

  // Expected main_off, drv_off and sel of each state
  function automatic logic [7:0] expected(input int state);
    case (state)
      0: return {1'b0, 1'b0, 6'b000000};
      1: return {1'b0, 1'b1, 6'b000000};
      2: return {1'b1, 1'b0, 6'b000000};
      3: return {1'b1, 1'b0, 6'b000100};
      4: return {1'b0, 1'b0, 6'b000001};
      5: return {1'b0, 1'b0, 6'b000010};
      6: return {1'b0, 1'b0, 6'b001000};
      7: return {1'b0, 1'b0, 6'b010000};
      8: return {1'b0, 1'b0, 6'b100000};
      default: return 8'bx;
    endcase
  endfunction

  function automatic string name(input int state);
    case (state)
      0: return "OFF";
      1: return "DRV_OFF";
      2: return "MAIN_OFF";
      3: return "VCAS";
      4: return "IQ_DRV";
      5: return "IQ_MAIN";
      6: return "VB_MAIN";
      7: return "DET";
      8: return "DREF";
      default: return "?";
    endcase
  endfunction

  logic tck;
  logic ten;
  logic [5:0] sel;
  logic drv_off;
  logic main_off;

  int checks;
  int failures;

  kotix_seq dut (
    .tck      (tck),
    .ten      (ten),
    .sel      (sel),
    .drv_off  (drv_off),
    .main_off (main_off)
  );

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $realtime, what);
  endtask

  // Outputs of one state, in the TCK phase the bench is in
  task automatic expect_state(input int state, input string where);
    logic [7:0] outputs;
    outputs = expected(state);
    if (tck !== 1'b0)
      outputs[5:0] = 6'b000000;
    checks++;
    if ({main_off, drv_off, sel} !== outputs)
      fail($sformatf("%s: expected %s with TCK %b (main_off, drv_off, sel %b), got %b",
                     where, name(state), tck, outputs, {main_off, drv_off, sel}));
  endtask

  // One TCK cycle, checking the state it enters in both phases
  task automatic step(input int state, input string where);
    tck = 1'b1;
    #QUARTER;
    expect_state(state, {where, ", TCK high"});
    #QUARTER;
    tck = 1'b0;
    #QUARTER;
    expect_state(state, {where, ", TCK low"});
    #QUARTER;
  endtask

  task automatic reset_low_phase();
    tck = 1'b0;
    ten = 1'b0;
    #QUARTER;
    expect_state(0, "TEN low");
    ten = 1'b1;
    #QUARTER;
    expect_state(0, "TEN released");
  endtask

  task automatic walk(input int edges, input string where);
    for (int edge_count = 1; edge_count <= edges; edge_count++)
      step(edge_count % STATES, $sformatf("%s, edge %0d", where, edge_count));
  endtask

  // Break before make: no select closes while TCK is high, and never two at once.
  // Each change is judged once the time step has settled.
  always @(tck or sel) begin
    #SETTLE;
    checks++;
    if (tck === 1'b1 && sel !== 6'b000000)
      fail($sformatf("sel %b while TCK is high", sel));
    if ($countones(sel) > 1)
      fail($sformatf("sel %b closes more than one switch", sel));
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    checks = 0;
    failures = 0;
    tck = 1'b0;
    ten = 1'b0;
    #QUARTER;

    // Two full rounds from reset, DREF back to OFF included
    reset_low_phase();
    walk(2 * STATES, "sequence");

    // TEN held low: TCK edges must not move the sequencer
    ten = 1'b0;
    #QUARTER;
    for (int edge_count = 1; edge_count <= 3; edge_count++)
      step(0, $sformatf("TEN low, edge %0d", edge_count));
    ten = 1'b1;
    #QUARTER;
    walk(2, "after TEN held low");

    // TEN dropped in each state with TCK low, then the sequence from OFF again
    for (int state = 0; state < STATES; state++) begin
      reset_low_phase();
      walk(state, $sformatf("to %s", name(state)));
      ten = 1'b0;
      #SETTLE;
      expect_state(0, $sformatf("TEN low in %s, TCK low", name(state)));
      #QUARTER;
      ten = 1'b1;
      #QUARTER;
      walk(STATES + 1, $sformatf("after reset in %s", name(state)));
    end

    // TEN dropped in each state with TCK high; TEN rising under a high TCK is not an edge
    for (int state = 0; state < STATES; state++) begin
      reset_low_phase();
      walk(state, $sformatf("to %s", name(state)));
      tck = 1'b1;
      #QUARTER;
      expect_state((state + 1) % STATES, $sformatf("entering %s", name((state + 1) % STATES)));
      ten = 1'b0;
      #SETTLE;
      expect_state(0, $sformatf("TEN low in %s, TCK high", name((state + 1) % STATES)));
      #QUARTER;
      ten = 1'b1;
      #QUARTER;
      expect_state(0, "TEN released with TCK high");
      tck = 1'b0;
      #QUARTER;
      expect_state(0, "TCK falls after the release");
      #QUARTER;
      walk(STATES + 1, $sformatf("after reset in %s", name((state + 1) % STATES)));
    end

    #QUARTER;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("kotix_seq_tb done");
    $finish;
  end

endmodule
