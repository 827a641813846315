// ============================================================================
// pudrin_ctrl_tb.sv  Self-checking testbench of the phase table
// ============================================================================

`timescale 1ns / 1ps

module pudrin_ctrl_tb;

  localparam int         FRAME_BITS     = 22;
  localparam int         STATES         = 32;
  localparam logic [2:0] ELEMENT        = 3'd5;
  localparam int         SEED           = 20261;
  localparam int         SHOWN_FAILURES = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       scan_en;
  logic       scan_in;
  logic       load;
  logic       update;
  logic [4:0] phase;
  logic       read;
  logic       scan_out;
  logic [6:0] c1;
  logic [6:0] c2;

  pudrin_ctrl #(.ELEMENT(ELEMENT)) dut (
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

  // 100 MHz clock, inputs changed on the falling edge
  always #5 clk = ~clk;

  // Reference model
  logic [13:0] model [STATES];
  int          seed = SEED;
  int          checks = 0;
  int          failures = 0;

  // ==========================================================================
  // Checks and bus cycles
  // ==========================================================================

  function automatic logic [21:0] frame_of(logic [2:0] element, logic [4:0] state, logic [13:0] codes);
    return {element, state, codes};
  endfunction

  function automatic logic [13:0] random_codes();
    return 14'($random(seed));
  endfunction

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= SHOWN_FAILURES) $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  task automatic check_frame(input logic [21:0] seen, input logic [21:0] expected, input string what);
    check(seen === expected, $sformatf("%s: shifted out %06h, expected %06h", what, seen, expected));
  endtask

  task automatic check_codes(input logic [13:0] expected, input string what);
    check({c1, c2} === expected, $sformatf("%s: c1 c2 %02h %02h, expected %02h %02h",
                                           what, c1, c2, expected[13:7], expected[6:0]));
  endtask

  // Shift one frame in while the held frame comes out on scan_out, MSB first
  task automatic shift_frame(input logic [21:0] bits_in, output logic [21:0] bits_out);
    for (int i = FRAME_BITS - 1; i >= 0; i--) begin
      bits_out[i] = scan_out;
      scan_en = 1'b1;
      scan_in = bits_in[i];
      @(negedge clk);
    end
    scan_en = 1'b0;
    scan_in = 1'b0;
  endtask

  task automatic pulse_load();
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
  endtask

  task automatic pulse_read(input logic [4:0] word);
    // The phase word is set away from the addressed state, so that a read
    // must take its address from the frame.
    phase = word;
    read  = 1'b1;
    @(negedge clk);
    read  = 1'b0;
  endtask

  task automatic pulse_update(input logic [4:0] word);
    phase  = word;
    update = 1'b1;
    @(negedge clk);
    update = 1'b0;
  endtask

  task automatic idle(input int cycles);
    for (int i = 0; i < cycles; i++) @(negedge clk);
  endtask

  // Read every entry back, in a shuffled order, and check the frames shifted out
  task automatic read_all(input string what);
    logic [21:0] seen;
    logic [4:0]  state;
    logic [4:0]  previous;

    for (int k = 0; k <= STATES; k++) begin
      state = 5'((k * 7 + 3) % STATES);
      shift_frame(frame_of(ELEMENT, state, ~model[state]), seen);
      if (k > 0) begin
        check_frame(seen, frame_of(ELEMENT, previous, model[previous]),
                    $sformatf("%s, read-back of state %0d", what, previous));
      end
      if (k < STATES) pulse_read(~state);
      previous = state;
    end
  endtask

  // Apply every phase word and check that the codes move on update alone
  task automatic update_all(input string what);
    logic [4:0] word;

    for (int k = 0; k < STATES; k++) begin
      word = 5'((k * 11 + 5) % STATES);
      pulse_update(word);
      check_codes(model[word], $sformatf("%s, update to %0d", what, word));

      phase = word + 5'd1;
      idle(2);
      check_codes(model[word], $sformatf("%s, phase word %0d without update", what, phase));
    end
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin : sequence_run
    logic [21:0] seen;
    logic [21:0] written;
    logic [21:0] foreign;
    logic [13:0] codes;
    logic [4:0]  state;
    logic [4:0]  word;

    rst_n   = 1'b0;
    scan_en = 1'b0;
    scan_in = 1'b0;
    load    = 1'b0;
    update  = 1'b0;
    phase   = 5'd0;
    read    = 1'b0;
    for (int i = 0; i < STATES; i++) model[i] = '0;
    idle(3);
    rst_n = 1'b1;
    idle(1);
    check(scan_out === 1'b0, "scan_out after the first reset");
    check_codes('0, "codes after the first reset");

    // Whole table by scan
    // Each load holds its frame, so the next frame shifts it out unchanged.
    for (int k = 0; k < STATES; k++) begin
      state = 5'(k);
      codes = random_codes();
      shift_frame(frame_of(ELEMENT, state, codes), seen);
      if (k > 0) check_frame(seen, written, $sformatf("frame after the load of state %0d", k - 1));
      phase = ~state;
      pulse_load();
      model[state] = codes;
      written = frame_of(ELEMENT, state, codes);
    end

    read_all("loaded table");
    update_all("loaded table");

    // Entry in use rewritten
    word = phase - 5'd1;
    codes = ~model[word];
    shift_frame(frame_of(ELEMENT, word, codes), seen);
    pulse_load();
    idle(2);
    check_codes(model[word], "entry in use rewritten, before update");
    model[word] = codes;
    pulse_update(word);
    check_codes(model[word], "entry in use rewritten, after update");

    // Frames of the other elements
    for (int other = 0; other < 8; other++) begin
      if (3'(other) == ELEMENT) continue;
      state   = 5'(random_codes());
      foreign = frame_of(3'(other), state, ~model[state]);
      shift_frame(foreign, seen);
      // scan_en stays high through both strobes, which must still hold the frame
      scan_en = 1'b1;
      pulse_load();
      pulse_read(~state);
      scan_en = 1'b0;
      shift_frame(frame_of(ELEMENT, state, ~model[state]), seen);
      check_frame(seen, foreign, $sformatf("frame of element %0d after load and read", other));
      pulse_read(~state);
      shift_frame('0, seen);
      check_frame(seen, frame_of(ELEMENT, state, model[state]),
                  $sformatf("state %0d after a load for element %0d", state, other));
      pulse_update(state);
      check_codes(model[state], $sformatf("state %0d after a load for element %0d", state, other));
    end
    read_all("after the other elements");

    // Reset in the middle of a frame
    // rst_n falls 2 ns after a falling edge, so no clock edge comes before the check.
    pulse_update(5'd3);
    codes = random_codes();
    for (int i = FRAME_BITS - 1; i >= 11; i--) begin
      scan_en = 1'b1;
      scan_in = codes[i % 14];
      @(negedge clk);
    end
    #2 rst_n = 1'b0;
    for (int i = 0; i < STATES; i++) model[i] = '0;
    #1;
    check(scan_out === 1'b0, "scan_out as reset is asserted");
    check_codes('0, "codes as reset is asserted");

    scan_en = 1'b1;
    load    = 1'b1;
    update  = 1'b1;
    read    = 1'b1;
    @(negedge clk);
    @(negedge clk);
    check(scan_out === 1'b0, "scan_out held in reset with every strobe high");
    check_codes('0, "codes held in reset with every strobe high");
    scan_en = 1'b0;
    load    = 1'b0;
    update  = 1'b0;
    read    = 1'b0;
    rst_n   = 1'b1;
    idle(1);

    // Complete frame after reset
    codes = random_codes();
    state = 5'd17;
    shift_frame(frame_of(ELEMENT, state, codes), seen);
    check_frame(seen, '0, "scan register after reset");
    check_codes('0, "codes after reset, before update");
    pulse_load();
    model[state] = codes;
    read_all("after reset");
    update_all("after reset");

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #1ms;
    $fatal(1, "testbench timed out");
  end

endmodule
