// nikel_ctrl reset test
`timescale 1ps / 1fs

module tb_reset;

  localparam real REF_PS = 2500.0;

  logic        ref_clk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rst_n   = 1'b1;
  logic        fb      = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'hxx;
  logic [31:0] pwdata  = 32'hxxxx_xxxx;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        bias_en;
  logic        settle;
  logic        reg_en;
  logic        preset;
  logic        pfd_reset;
  logic        div_reset;
  logic [2:0]  band;
  logic [5:0]  trim;
  logic [1:0]  div;
  logic        lock;
  logic [3:0]  cal_fail;
  logic        dll_en;
  logic        dll_early = 1'bx;
  logic        dll_lock;

  logic [57:0] outputs;
  logic [57:0] unknown_mask = '0;
  integer      failures = 0;
  integer      samples  = 0;
  integer      unknown_outputs;
  bit          dll_before_lock = 1'b0;

  always #(REF_PS / 2.0) if (clock_on) ref_clk = !ref_clk;

  // divided clock, which only runs once the divider is out of reset
  always #(REF_PS / 2.0 + 7.0) fb = div_reset ? 1'b0 : !fb;

  // DLL detector, unknown until its clock runs and then toggling with no relation to ref_clk
  always #(163.0) if (clock_on) dll_early = (dll_early === 1'b1) ? 1'b0 : 1'b1;

  nikel_ctrl dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .fb        (fb),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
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
    .dll_early (dll_early),
    .dll_lock  (dll_lock)
  );

  assign outputs = {prdata, pready, pslverr, bias_en, settle, reg_en, preset, pfd_reset, div_reset, band, trim, div, lock,
                    cal_fail, dll_en, dll_lock};

  // mark every output bit that is X or Z
  task automatic sample(input string where);
    samples = samples + 1;
    for (int index = 0; index < 58; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!unknown_mask[index]) $display("unknown output bit %0d %s", index, where);
        unknown_mask[index] = 1'b1;
      end
  endtask

  task automatic expect_reset_values(input string where);
    if ({bias_en, settle, reg_en, preset, pfd_reset, div_reset, band, trim, div, lock, cal_fail, prdata, pslverr,
         dll_en, dll_lock}
        !== {1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 3'd0, 6'd0, 2'd0, 1'b0, 4'd0, 32'd0, 1'b0, 1'b0, 1'b0}) begin
      failures = failures + 1;
      $display("FAIL outputs not at their reset values %s", where);
    end
  endtask

  initial begin
    // reset with no clock yet
    #1000;
    rst_n = 1'b0;
    #1000;
    sample("after reset without a clock");
    expect_reset_values("without a clock");

    // clock running in reset, bus idle with unknown address and data
    clock_on = 1'b1;
    repeat (10) @(posedge ref_clk);
    #100;
    sample("in reset with the clock running");
    expect_reset_values("with the clock running");

    // release and run through the bias wait into the search
    @(negedge ref_clk);
    rst_n = 1'b1;
    paddr  = 8'h00;
    pwdata = 32'd0;
    repeat (dut.u_sequencer.BIAS_CYCLES + 320) begin
      @(posedge ref_clk);
      #100;
      sample("after release");
      if (dll_en !== 1'b0 || dll_lock !== 1'b0) dll_before_lock = 1'b1;
    end
    if (dll_before_lock) begin
      failures = failures + 1;
      $display("FAIL dll_en or dll_lock not low before lock");
    end
    if (bias_en !== 1'b1 || settle !== 1'b0 || reg_en !== 1'b1 || div_reset !== 1'b0) begin
      failures = failures + 1;
      $display("FAIL start-up did not reach the search");
    end

    // reset again in the middle of a count
    #333;
    rst_n = 1'b0;
    #10;
    sample("right after a second reset");
    expect_reset_values("after a second reset");
    repeat (5) @(posedge ref_clk);
    #100;
    sample("in the second reset");
    expect_reset_values("in the second reset");

    unknown_outputs = 0;
    for (int index = 0; index < 58; index++)
      unknown_outputs = unknown_outputs + unknown_mask[index];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
