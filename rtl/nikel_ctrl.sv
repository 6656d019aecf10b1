// nikel-ring control logic
`timescale 1ns / 1ps

module nikel_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        bias_en,
  output logic        settle,
  output logic        reg_en,
  output logic        preset,
  output logic        pfd_reset,
  output logic        div_reset,
  output logic [2:0]  band,
  output logic [5:0]  trim,
  output logic [1:0]  div,
  output logic        lock,
  output logic [3:0]  cal_fail,
  output logic        dll_en,
  input  logic        dll_early,
  output logic        dll_lock
);

  logic            rst_sync_n;
  logic [7:0]      fb_count;
  logic [1:0]      ratio;
  logic            ratio_write;
  logic [1:0]      ratio_next;
  logic            calibrate;
  logic            run;
  logic            lost;
  logic [3:0]      state_code;
  logic [3:0][2:0] band_store;
  logic [3:0][5:0] trim_table;
  logic [7:0]      count;
  logic [7:0]      difference;
  logic            dll_enable;
  logic            dll_stop;

  nikel_reset_sync u_reset_sync (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  nikel_fb_counter u_fb_counter (
    .ref_clk  (ref_clk),
    .rst_n    (rst_sync_n),
    .fb       (fb),
    .fb_count (fb_count)
  );

  // trim of the stored band of each ratio
  for (genvar index = 0; index < 4; index++) begin : g_trim
    nikel_trim_table u_trim_table (
      .ratio (2'(index)),
      .band  (band_store[index]),
      .trim  (trim_table[index])
    );
  end

  nikel_sequencer u_sequencer (
    .clk         (ref_clk),
    .rst_n       (rst_sync_n),
    .fb_count    (fb_count),
    .ratio       (ratio),
    .ratio_write (ratio_write),
    .ratio_next  (ratio_next),
    .calibrate   (calibrate),
    .trim_table  (trim_table),
    .lock        (lock),
    .dll_enable  (dll_enable),
    .bias_en     (bias_en),
    .settle      (settle),
    .reg_en      (reg_en),
    .preset      (preset),
    .pfd_reset   (pfd_reset),
    .div_reset   (div_reset),
    .band        (band),
    .trim        (trim),
    .div         (div),
    .run         (run),
    .state_code  (state_code),
    .band_store  (band_store),
    .cal_fail    (cal_fail),
    .count       (count),
    .dll_en      (dll_en),
    .dll_stop    (dll_stop)
  );

  nikel_lock_detect u_lock_detect (
    .clk        (ref_clk),
    .rst_n      (rst_sync_n),
    .fb_count   (fb_count),
    .run        (run),
    .clear      (ratio_write || calibrate),
    .lock       (lock),
    .lost       (lost),
    .difference (difference)
  );

  nikel_dll_lock u_dll_lock (
    .clk    (ref_clk),
    .rst_n  (rst_sync_n),
    .dll_en (dll_en),
    .clear  (dll_stop),
    .early  (dll_early),
    .lock   (dll_lock)
  );

  nikel_apb_regs u_regs (
    .clk         (ref_clk),
    .rst_n       (rst_sync_n),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .pready      (pready),
    .pslverr     (pslverr),
    .lock        (lock),
    .lost        (lost),
    .cal_fail    (cal_fail),
    .state_code  (state_code),
    .div         (div),
    .band_store  (band_store),
    .trim_table  (trim_table),
    .count       (count),
    .difference  (difference),
    .dll_lock    (dll_lock),
    .ratio       (ratio),
    .ratio_write (ratio_write),
    .ratio_next  (ratio_next),
    .calibrate   (calibrate),
    .dll_enable  (dll_enable)
  );

endmodule
