// ============================================================================
// pudrin_ctrl.sv  Phase table with serial scan loader
// ============================================================================

`timescale 1ns / 1ps

module pudrin_ctrl #(
  parameter logic [2:0] ELEMENT = 3'd0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       scan_en,
  input  logic       scan_in,
  input  logic       load,
  input  logic       update,
  input  logic [4:0] phase,
  input  logic       read,
  output logic       scan_out,
  output logic [6:0] c1,
  output logic [6:0] c2
);

  localparam int FRAME_BITS = 22;
  localparam int STATES     = 32;

  // Frame fields
  logic [FRAME_BITS-1:0] frame;
  logic [2:0]            frame_element;
  logic [4:0]            frame_state;
  logic [13:0]           frame_codes;

  assign frame_element = frame[21:19];
  assign frame_state   = frame[18:14];
  assign frame_codes   = frame[13:0];

  logic [13:0] table_codes [STATES];
  logic        addressed;
  logic        write;
  logic        capture;

  assign addressed = (frame_element == ELEMENT);
  assign write     = load && addressed;
  assign capture   = read && addressed;

  // Scan register
  // Shifting stops while load or read is high. A read addressed to this
  // element replaces the code fields with the entry of the frame's state, and
  // the next 22 shifts put the frame out on scan_out. A load leaves the frame
  // as written. Frames of another element leave the table alone and pass on
  // unchanged.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame <= '0;
    end else if (capture) begin
      frame[13:0] <= table_codes[frame_state];
    end else if (scan_en && !load && !read) begin
      frame <= {frame[FRAME_BITS-2:0], scan_in};
    end
  end

  assign scan_out = frame[FRAME_BITS-1];

  // Table
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < STATES; i++) begin
        table_codes[i] <= '0;
      end
    end else if (write) begin
      table_codes[frame_state] <= frame_codes;
    end
  end

  // Output codes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c1 <= '0;
      c2 <= '0;
    end else if (update) begin
      {c1, c2} <= table_codes[phase];
    end
  end

endmodule
