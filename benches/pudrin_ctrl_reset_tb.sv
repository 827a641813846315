// ============================================================================
// pudrin_ctrl_reset_tb.sv  Unknown outputs of the phase table after reset
// ============================================================================

`timescale 1ns / 1ps

module pudrin_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       scan_en = 1'b0;
  logic       scan_in = 1'b0;
  logic       load = 1'b0;
  logic       update = 1'b0;
  logic [4:0] phase = 5'd0;
  logic       read = 1'b0;
  logic       scan_out;
  logic [6:0] c1;
  logic [6:0] c2;

  pudrin_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .scan_en  (scan_en),
    .scan_in  (scan_in),
    .load     (load),
    .update   (update),
    .phase    (phase),
    .read     (read),
    .scan_out (scan_out),
    .c1       (c1),
    .c2       (c2)
  );

  always #5 clk = ~clk;

  int unknown = 0;

  function automatic int unknown_bits(string when, bit listed = 1'b1);
    logic [14:0] outputs;
    int          count;

    outputs = {scan_out, c1, c2};
    count = 0;
    for (int i = 0; i < 15; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        count++;
        if (!listed)     continue;
        if (i == 14)     $display("unknown %s: scan_out", when);
        else if (i >= 7) $display("unknown %s: c1[%0d]", when, i - 7);
        else             $display("unknown %s: c2[%0d]", when, i);
      end
    end
    return count;
  endfunction

  initial begin
    // Power-up with the registers unknown and the inputs driven
    @(negedge clk);
    scan_en = 1'b1;
    scan_in = 1'b1;
    phase   = 5'd21;
    @(negedge clk);
    $display("%0d output bits unknown at power-up", unknown_bits("at power-up", 1'b0));

    // Reset asserted between clock edges, inputs still driven
    #2 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    unknown += unknown_bits("in reset");

    // Released at a falling edge, inputs idle
    rst_n   = 1'b1;
    scan_en = 1'b0;
    scan_in = 1'b0;
    phase   = 5'd0;
    repeat (4) @(negedge clk);
    unknown += unknown_bits("after release");

    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

  // Watchdog
  initial begin
    #10us;
    $fatal(1, "reset testbench timed out");
  end

endmodule
