// Strobe DLL lock detector
`timescale 1ns / 1ps

module nikel_dll_lock #(
  parameter int WINDOW_CYCLES = 16,
  parameter int GOOD_WINDOWS  = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic dll_en,
  input  logic clear,
  input  logic early,
  output logic lock
);

  localparam int TIMER_BITS = $clog2(WINDOW_CYCLES);

  logic                  early_meta;
  logic                  early_sync;
  logic [TIMER_BITS-1:0] window_timer;
  logic [2:0]            good_count;
  logic                  seen_high;
  logic                  seen_low;
  logic                  window_end;
  logic                  window_good;

  // The detector output toggles on the DLL's own clock with no relation to clk, so it passes two
  // flops before anything reads it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_meta <= 1'b0;
      early_sync <= 1'b0;
    end else begin
      early_meta <= early;
      early_sync <= early_meta;
    end
  end

  // both detector levels seen in the window, this cycle included
  assign window_end  = (window_timer == TIMER_BITS'(WINDOW_CYCLES - 1));
  assign window_good = (seen_high || early_sync) && (seen_low || !early_sync);

  // windows run only while the DLL is enabled
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_timer <= '0;
      good_count   <= 3'd0;
      seen_high    <= 1'b0;
      seen_low     <= 1'b0;
      lock         <= 1'b0;
    end else if (!dll_en || clear) begin
      window_timer <= '0;
      good_count   <= 3'd0;
      seen_high    <= 1'b0;
      seen_low     <= 1'b0;
      lock         <= 1'b0;
    end else begin
      window_timer <= window_end ? '0 : window_timer + TIMER_BITS'(1);

      if (window_end) begin
        seen_high <= 1'b0;
        seen_low  <= 1'b0;

        // a window with one level drops lock and starts the count again
        if (!window_good) begin
          lock       <= 1'b0;
          good_count <= 3'd0;
        end else if (good_count == 3'(GOOD_WINDOWS - 1)) begin
          lock <= 1'b1;
        end else begin
          good_count <= good_count + 3'd1;
        end
      end else begin
        seen_high <= seen_high || early_sync;
        seen_low  <= seen_low || !early_sync;
      end
    end
  end

endmodule
