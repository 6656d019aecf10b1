// Lock detector
`timescale 1ns / 1ps

module nikel_lock_detect #(
  parameter int WINDOW_CYCLES = 32,
  parameter int GOOD_WINDOWS  = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] fb_count,
  input  logic       run,
  input  logic       clear,
  output logic       lock,
  output logic       lost,
  output logic [7:0] difference
);

  logic [7:0]        ref_count;
  logic [4:0]        window_timer;
  logic [2:0]        good_count;
  logic [7:0]        anchor;
  logic [7:0]        lock_value;
  logic signed [7:0] low;
  logic signed [7:0] high;
  logic signed [7:0] offset;
  logic signed [7:0] drift;
  logic signed [7:0] next_low;
  logic signed [7:0] next_high;
  logic signed [8:0] spread;
  logic              window_end;
  logic              window_good;

  // running difference of ref and fb counts, never cleared
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_count  <= 8'd0;
      difference <= 8'd0;
    end else begin
      ref_count  <= ref_count + 8'd1;
      difference <= ref_count - fb_count;
    end
  end

  // spread of the difference since the anchor
  assign offset      = difference - anchor;
  assign drift       = difference - lock_value;
  assign next_low    = (offset < low) ? offset : low;
  assign next_high   = (offset > high) ? offset : high;
  assign window_end  = (window_timer == 5'(WINDOW_CYCLES - 1));
  assign spread      = next_high - next_low;
  assign window_good = (spread <= 9'sd1);

  // windows run only while the loop is released
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_timer <= 5'd0;
      good_count   <= 3'd0;
      anchor       <= 8'd0;
      lock_value   <= 8'd0;
      low          <= 8'sd0;
      high         <= 8'sd0;
      lock         <= 1'b0;
      lost         <= 1'b0;
    end else begin
      lost <= 1'b0;

      if (!run || clear) begin
        window_timer <= 5'd0;
        good_count   <= 3'd0;
        anchor       <= difference;
        low          <= 8'sd0;
        high         <= 8'sd0;
        lock         <= 1'b0;
      end else if (lock) begin
        // check loss on every cycle
        if (drift >= 8'sd2 || drift <= -8'sd2) begin
          lock         <= 1'b0;
          lost         <= 1'b1;
          window_timer <= 5'd0;
          good_count   <= 3'd0;
          anchor       <= difference;
          low          <= 8'sd0;
          high         <= 8'sd0;
        end
      end else begin
        window_timer <= window_end ? 5'd0 : window_timer + 5'd1;

        // count good windows, restart from here on a bad one
        if (window_end) begin
          if (window_good) begin
            low  <= next_low;
            high <= next_high;
            if (good_count == 3'(GOOD_WINDOWS - 1)) begin
              lock       <= 1'b1;
              lock_value <= difference;
              good_count <= 3'd0;
            end else begin
              good_count <= good_count + 3'd1;
            end
          end else begin
            anchor     <= difference;
            low        <= 8'sd0;
            high       <= 8'sd0;
            good_count <= 3'd0;
          end
        end
      end
    end
  end

endmodule
