// Pump trim table
`timescale 1ns / 1ps

module nikel_trim_table (
  input  logic [1:0] ratio,
  input  logic [2:0] band,
  output logic [5:0] trim
);

  logic [5:0] trim_entry;

  always_comb begin
    case ({ratio, band})
`include "trim_table.svh"
    endcase
  end

  assign trim = trim_entry;

endmodule
