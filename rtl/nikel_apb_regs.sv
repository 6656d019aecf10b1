// Host registers
`timescale 1ns / 1ps

module nikel_apb_regs (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            psel,
  input  logic            penable,
  input  logic            pwrite,
  input  logic [7:0]      paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]     pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]     prdata,
  output logic            pready,
  output logic            pslverr,
  input  logic            lock,
  input  logic            lost,
  input  logic [3:0]      cal_fail,
  input  logic [3:0]      state_code,
  input  logic [1:0]      div,
  input  logic [3:0][2:0] band_store,
  input  logic [3:0][5:0] trim_table,
  input  logic [7:0]      count,
  input  logic [7:0]      difference,
  input  logic            dll_lock,
  output logic [1:0]      ratio,
  output logic            ratio_write,
  output logic [1:0]      ratio_next,
  output logic            calibrate,
  output logic            dll_enable
);

  localparam logic [7:0] A_CONTROL = 8'h00;
  localparam logic [7:0] A_STATUS  = 8'h04;
  localparam logic [7:0] A_BAND    = 8'h08;
  localparam logic [7:0] A_TRIM    = 8'h0C;
  localparam logic [7:0] A_COUNT   = 8'h10;

  logic access;
  logic mapped;
  logic writable;
  logic write_ok;
  logic lost_sticky;

  assign access   = psel && penable;
  assign mapped   = (paddr == A_CONTROL) || (paddr == A_STATUS) || (paddr == A_BAND)
                 || (paddr == A_TRIM) || (paddr == A_COUNT);
  assign writable = (paddr == A_CONTROL) || (paddr == A_STATUS);
  assign write_ok = access && pwrite && writable;

  assign pready  = 1'b1;
  assign pslverr = access && (!mapped || (pwrite && !writable));

  // decode writes in the access cycle, so that lock drops on the same edge
  assign ratio_next  = pwdata[1:0];
  assign ratio_write = write_ok && (paddr == A_CONTROL) && (pwdata[1:0] != ratio);
  assign calibrate   = write_ok && (paddr == A_CONTROL) && pwdata[8];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio       <= 2'd3;
      dll_enable  <= 1'b1;
      lost_sticky <= 1'b0;
    end else begin
      if (write_ok && paddr == A_CONTROL) begin
        ratio      <= pwdata[1:0];
        dll_enable <= pwdata[4];
      end

      // loss of lock is sticky until written with 1
      if (lost)
        lost_sticky <= 1'b1;
      else if (write_ok && paddr == A_STATUS && pwdata[1])
        lost_sticky <= 1'b0;
    end
  end

  // read back
  always_comb begin
    prdata = 32'd0;
    if (psel) begin
      case (paddr)
        A_CONTROL: begin
          prdata[1:0] = ratio;
          prdata[4]   = dll_enable;
        end
        A_STATUS: begin
          prdata[0]     = lock;
          prdata[1]     = lost_sticky;
          prdata[2]     = dll_lock;
          prdata[7:4]   = cal_fail;
          prdata[11:8]  = state_code;
          prdata[13:12] = div;
        end
        A_BAND: begin
          for (int index = 0; index < 4; index++)
            prdata[4 * index +: 3] = band_store[index];
        end
        A_TRIM: begin
          for (int index = 0; index < 4; index++)
            prdata[8 * index +: 6] = trim_table[index];
        end
        A_COUNT: begin
          prdata[7:0]  = count;
          prdata[15:8] = difference;
        end
        default: prdata = 32'd0;
      endcase
    end
  end

endmodule
