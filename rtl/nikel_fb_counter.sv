// Feedback edge counter
`timescale 1ns / 1ps

module nikel_fb_counter (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  output logic [7:0] fb_count
);

  logic [7:0] fb_binary;
  logic [7:0] fb_next;
  logic [7:0] fb_gray;
  logic [7:0] gray_meta;
  logic [7:0] gray_sync;
  logic [7:0] gray_binary;

  assign fb_next = fb_binary + 8'd1;

  // count fb edges in Gray code
  // The release of rst_n is not synchronised to fb. The divider is held in reset until
  // long after release, so fb is quiet then, and only differences of the count are used.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_binary <= 8'd0;
      fb_gray   <= 8'd0;
    end else begin
      fb_binary <= fb_next;
      fb_gray   <= fb_next ^ (fb_next >> 1);
    end
  end

  // sample on the falling edge of ref
  // In lock the Gray count moves just after the rising edge of ref, so sampling half a
  // period away keeps the window counts exact.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= 8'd0;
      gray_sync <= 8'd0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end
  end

  // convert to binary
  always_comb begin
    for (int bit_index = 0; bit_index < 8; bit_index++)
      gray_binary[bit_index] = ^(gray_sync >> bit_index);
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      fb_count <= 8'd0;
    else
      fb_count <= gray_binary;
  end

endmodule
