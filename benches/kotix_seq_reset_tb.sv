// Reset test of the test sequencer: no unknown output once TEN has been low
`timescale 1ns / 1ps

module kotix_seq_reset_tb;

  localparam realtime QUARTER = 25ns;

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

  // Icarus 13 misjudges $isunknown of a concatenation inside an automatic task, so we copy it first.
  task automatic expect_known(input string where);
    logic [7:0] outputs;
    outputs = {main_off, drv_off, sel};
    checks++;
    if ($isunknown(outputs)) begin
      failures++;
      $display("FAIL at %0t: %s: main_off, drv_off, sel %b", $realtime, where, outputs);
    end
  endtask

  task automatic expect_reset(input string where);
    expect_known(where);
    checks++;
    if ({main_off, drv_off, sel} !== 8'b0) begin
      failures++;
      $display("FAIL at %0t: %s: main_off, drv_off, sel %b, not the reset values", $realtime,
               where, {main_off, drv_off, sel});
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    checks = 0;
    failures = 0;

    // Power-up: both pins unknown, then TEN low with TCK still unknown or floating
    tck = 1'bx;
    ten = 1'bx;
    #QUARTER;
    ten = 1'b0;
    #QUARTER;
    expect_reset("TEN low, TCK unknown");
    tck = 1'bz;
    #QUARTER;
    expect_reset("TEN low, TCK floating");
    tck = 1'b1;
    #QUARTER;
    expect_reset("TEN low, TCK high");
    tck = 1'b0;
    #QUARTER;
    expect_reset("TEN low, TCK low");

    ten = 1'b1;
    #QUARTER;
    expect_reset("TEN released");

    // Every edge of two rounds
    for (int edge_count = 1; edge_count <= 18; edge_count++) begin
      tck = 1'b1;
      #QUARTER;
      expect_known($sformatf("TCK rise %0d", edge_count));
      #QUARTER;
      tck = 1'b0;
      #QUARTER;
      expect_known($sformatf("TCK fall %0d", edge_count));
      #QUARTER;
    end

    // TEN low again in VCAS, with TCK unknown
    for (int edge_count = 1; edge_count <= 3; edge_count++) begin
      tck = 1'b1;
      #(2 * QUARTER);
      tck = 1'b0;
      #(2 * QUARTER);
    end
    expect_known("in VCAS");
    tck = 1'bx;
    ten = 1'b0;
    #QUARTER;
    expect_reset("TEN low in VCAS, TCK unknown");
    tck = 1'b0;
    #QUARTER;
    ten = 1'b1;
    #QUARTER;
    expect_reset("TEN released after VCAS");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("kotix_seq_reset_tb done");
    $finish;
  end

endmodule
