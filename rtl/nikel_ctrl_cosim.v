// nikel_ctrl for d_cosim
// in_bits = {ref_clk, rst_n, fb, ratio[1:0], ratio_strobe}, out_bits = {bias_en, settle, reg_en, preset, pfd_reset, div_reset, band[2:0], trim[5:0], div[1:0], lock, cal_fail[3:0]}
`timescale 1ns / 1ps

module nikel_ctrl_cosim (
  input  wire [5:0]  in_bits,
  output wire [21:0] out_bits
);

  wire        ref_clk      = in_bits[5];
  wire        rst_n        = in_bits[4];
  wire        fb           = in_bits[3];
  wire [1:0]  ratio        = in_bits[2:1];
  wire        ratio_strobe = in_bits[0];

  wire        bias_en;
  wire        settle;
  wire        reg_en;
  wire        preset;
  wire        pfd_reset;
  wire        div_reset;
  wire [2:0]  band;
  wire [5:0]  trim;
  wire [1:0]  div;
  wire        lock;
  wire [3:0]  cal_fail;
  /* verilator lint_off UNUSEDSIGNAL */
  wire [31:0] prdata;
  wire        pready;
  wire        pslverr;
  wire        dll_en;
  wire        dll_lock;
  /* verilator lint_on UNUSEDSIGNAL */

  reg  [2:0]  strobe_sync;
  reg  [1:0]  ratio_hold;
  reg         psel;
  reg         penable;

  // Turn a rising strobe into one APB write of the control register. The write keeps DLL_ENABLE at
  // its reset value of 1, and the model has no DLL, so dll_early is tied low and the DLL outputs are
  // left unread.
  always @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      strobe_sync <= 3'd0;
      ratio_hold  <= 2'd3;
      psel        <= 1'b0;
      penable     <= 1'b0;
    end else begin
      strobe_sync <= {strobe_sync[1:0], ratio_strobe};
      if (strobe_sync[1] && !strobe_sync[2] && !psel) begin
        psel       <= 1'b1;
        ratio_hold <= ratio;
      end else if (psel && !penable) begin
        penable <= 1'b1;
      end else begin
        psel    <= 1'b0;
        penable <= 1'b0;
      end
    end
  end

  nikel_ctrl u_ctrl (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .fb        (fb),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (1'b1),
    .paddr     (8'h00),
    .pwdata    ({27'd0, 1'b1, 2'd0, ratio_hold}),
    .prdata    (prdata),
    .pready    (pready),
    .pslverr   (pslverr),
    .bias_en   (bias_en),
    .settle    (settle),
    .reg_en    (reg_en),
    .preset    (preset),
    .pfd_reset (pfd_reset),
    .div_reset (div_reset),
    .band      (band),
    .trim      (trim),
    .div       (div),
    .lock      (lock),
    .cal_fail  (cal_fail),
    .dll_en    (dll_en),
    .dll_early (1'b0),
    .dll_lock  (dll_lock)
  );

  assign out_bits = {bias_en, settle, reg_en, preset, pfd_reset, div_reset, band, trim, div, lock, cal_fail};

endmodule
