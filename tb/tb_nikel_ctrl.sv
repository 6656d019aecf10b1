// nikel_ctrl closed-loop testbench
`timescale 1ps / 1fs

module tb_nikel_ctrl;

  localparam real REF_PS      = 2500.0;
  localparam real COLD_US     = 5.0;
  localparam real RELOCK_US   = 2.0;
  localparam real DRIFT_US    = 1.0;
  localparam real PHASE_PS    = 100.0;
  localparam real DLL_LOCK_US = 0.5;
  localparam int  DLL_WINDOW  = 16;

  localparam logic [7:0] A_CONTROL = 8'h00;
  localparam logic [7:0] A_STATUS  = 8'h04;
  localparam logic [7:0] A_BAND    = 8'h08;
  localparam logic [7:0] A_TRIM    = 8'h0C;
  localparam logic [7:0] A_COUNT   = 8'h10;

  localparam logic [31:0] DLL_ENABLE = 32'h10;

  localparam int S_COUNT  = 3;
  localparam int S_PICK   = 4;
  localparam int S_DECIDE = 5;
  localparam int S_RUN    = 7;
  localparam int S_PARK   = 8;

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'h00;
  logic [31:0] pwdata  = 32'd0;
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
  logic        dll_early;
  logic        dll_lock;
  logic        fb;

  integer failures    = 0;
  integer checks      = 0;
  bit     check_phase = 1'b1;
  bit     lock_may_fall = 1'b0;
  bit     dll_lock_may_fall = 1'b0;
  real    release_ps  = 0.0;
  real    change_ps   = 0.0;
  real    div_reset_fall_ps = 0.0;
  real    count_start_ps = 0.0;
  real    last_ref_ps = 0.0;
  real    loop_release_ps = 0.0;
  real    bias_rise_ps = 0.0;
  real    settle_rise_ps = 0.0;
  real    settle_fall_ps = 0.0;
  integer settle_rises = 0;
  real    preset_rise_ps = 0.0;
  real    lock_fall_ps = -1.0;
  integer lock_rises  = 0;
  integer lock_falls  = 0;
  real    lock_rise_ps = 0.0;
  real    dll_en_rise_ps = -1.0;
  real    dll_lock_rise_ps = -1.0;
  integer dll_en_rises = 0;
  integer dll_lock_rises = 0;
  integer dll_lock_falls = 0;
  integer dll_en_without_lock = 0;
  integer dll_en_without_enable = 0;
  string  case_name;

  always #(REF_PS / 2.0) ref_clk = !ref_clk;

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

  nikel_analog_model analog (
    .ref_clk   (ref_clk),
    .bias_en   (bias_en),
    .settle    (settle),
    .reg_en    (reg_en),
    .preset    (preset),
    .pfd_reset (pfd_reset),
    .div_reset (div_reset),
    .band      (band),
    .trim      (trim),
    .div       (div),
    .dll_en    (dll_en),
    .fb        (fb),
    .dll_early (dll_early)
  );

  // trim table entry, read from the same include as the logic
  function automatic logic [5:0] table_trim(input logic [1:0] ratio, input logic [2:0] band_code);
    logic [5:0] trim_entry;
    case ({ratio, band_code})
`include "trim_table.svh"
    endcase
    return trim_entry;
  endfunction

  // report a failed check, with a cap on the printout
  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      if (failures <= 40) $display("FAIL %0.3f us %s: %s", $realtime / 1.0e6, case_name, message);
    end
  endtask

  function automatic real now_us;
    now_us = $realtime / 1.0e6;
  endfunction

  // host bus
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output bit error);
    @(posedge ref_clk);
    #100;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(posedge ref_clk);
    #100;
    penable = 1'b1;
    @(posedge ref_clk);
    error   = pslverr;
    check(pready === 1'b1, "pready low");
    #100;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output bit error);
    @(posedge ref_clk);
    #100;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge ref_clk);
    #100;
    penable = 1'b1;
    @(posedge ref_clk);
    data    = prdata;
    error   = pslverr;
    check(pready === 1'b1, "pready low");
    #100;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_ratio(input integer ratio);
    bit error;
    apb_write(A_CONTROL, ratio | DLL_ENABLE, error);
    check(!error, "pslverr on a ratio write");
  endtask

  task automatic reset_dut;
    rst_n = 1'b0;
    #(20000);
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_ps = $realtime;
  endtask

  // wait for lock up to a limit, returning microseconds from start_ps or -1
  task automatic wait_lock(input real start_ps, input real limit_us, output real lock_us);
    lock_us = -1.0;
    while (!lock && ($realtime - start_ps) < limit_us * 1.0e6)
      @(posedge ref_clk or posedge lock);
    if (lock) lock_us = ($realtime - start_ps) / 1.0e6;
  endtask

  // wait for the DLL's lock up to a limit, returning microseconds from start_ps or -1
  task automatic wait_dll_lock(input real start_ps, input real limit_us, output real lock_us);
    lock_us = -1.0;
    while (!dll_lock && ($realtime - start_ps) < limit_us * 1.0e6)
      @(posedge ref_clk or posedge dll_lock);
    if (dll_lock) lock_us = ($realtime - start_ps) / 1.0e6;
  endtask

  task automatic wait_dll_en(input real limit_us);
    real start_ps;
    start_ps = $realtime;
    while (!dll_en && ($realtime - start_ps) < limit_us * 1.0e6)
      @(posedge ref_clk or posedge dll_en);
  endtask

  task automatic wait_us(input real span_us);
    #(span_us * 1.0e6);
  endtask

  // monitors
  always @(posedge ref_clk) last_ref_ps = $realtime;

  always @(negedge rst_n) begin
    $display("reset");
    settle_rises = 0;
  end

  always @(band or div) change_ps = $realtime;

  always @(negedge div_reset) div_reset_fall_ps = $realtime;

  always @(posedge bias_en) bias_rise_ps = $realtime;

  always @(posedge preset) preset_rise_ps = $realtime;

  // settle once with bias_en after each reset, for exactly SETTLE_CYCLES
  always @(posedge settle) begin
    settle_rises   = settle_rises + 1;
    settle_rise_ps = $realtime;
    check(settle_rises == 1, "settle rose again after the start-up");
    #1;
    check(bias_en && bias_rise_ps == settle_rise_ps && !reg_en, "settle did not rise together with bias_en");
  end

  always @(negedge settle) begin
    settle_fall_ps = $realtime;
    if (rst_n)
      check($realtime - settle_rise_ps > (dut.u_sequencer.SETTLE_CYCLES - 0.5) * REF_PS
            && $realtime - settle_rise_ps < (dut.u_sequencer.SETTLE_CYCLES + 0.5) * REF_PS,
            $sformatf("settle high for %0.1f ns, not SETTLE_CYCLES", ($realtime - settle_rise_ps) / 1000.0));
  end

  always @(posedge reg_en) begin
    check(bias_en && ($realtime - bias_rise_ps) >= 200000.0 - 1.0, "reg_en less than 200 ns after bias_en");
    check(!settle && settle_rises == 1 && ($realtime - settle_fall_ps) >= 16 * REF_PS - 1.0,
          "reg_en less than 16 cycles after settle fell");
    check(preset && pfd_reset, "reg_en without preset and pfd_reset");
  end

  always @(negedge preset) loop_release_ps = $realtime;

  always @(posedge lock) begin
    real start_ps;
    lock_rises   = lock_rises + 1;
    lock_rise_ps = $realtime;
    start_ps = (lock_fall_ps > loop_release_ps) ? lock_fall_ps : loop_release_ps;
    check(!preset && !pfd_reset, "lock while the loop is parked");
    check($realtime - start_ps >= 4 * 32 * REF_PS - 1.0,
          $sformatf("lock %0.1f ns after release or loss, before four windows", ($realtime - start_ps) / 1000.0));
  end

  always @(negedge lock) begin
    lock_falls   = lock_falls + 1;
    lock_fall_ps = $realtime;
    if (rst_n) check(lock_may_fall, "lock fell without a cause");
  end

  // every output known once out of reset
  always @(posedge ref_clk)
    if (rst_n && $realtime - release_ps > REF_PS)
      if ((^{bias_en, settle, reg_en, preset, pfd_reset, div_reset, band, trim, div, lock, cal_fail, pready, pslverr,
             dll_en, dll_lock}) === 1'bx)
        check(1'b0, $sformatf("unknown output %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", bias_en, settle, reg_en,
                              preset, pfd_reset, div_reset, band, trim, div, lock, cal_fail, pready, pslverr,
                              dll_en, dll_lock));

  // DLL enable only with lock and the host's permission, one cycle allowed for either to fall
  always @(posedge dll_en) begin
    dll_en_rises   = dll_en_rises + 1;
    dll_en_rise_ps = $realtime;
    check(lock && dut.u_regs.dll_enable, "dll_en rose without lock or DLL_ENABLE");
  end

  always @(negedge ref_clk) begin
    dll_en_without_lock   = (dll_en && !lock) ? dll_en_without_lock + 1 : 0;
    dll_en_without_enable = (dll_en && !dut.u_regs.dll_enable) ? dll_en_without_enable + 1 : 0;
    if (rst_n && dll_en_without_lock > 1) check(1'b0, "dll_en high more than one cycle after lock fell");
    if (rst_n && dll_en_without_enable > 1) check(1'b0, "dll_en high more than one cycle after DLL_ENABLE was cleared");
    if (rst_n && dll_lock && !dll_en) check(1'b0, "dll_lock high while dll_en is low");
  end

  // DLL lock after four windows of the enable, falling only with dll_en
  always @(posedge dll_lock) begin
    dll_lock_rises   = dll_lock_rises + 1;
    dll_lock_rise_ps = $realtime;
    check(dll_en && $realtime - dll_en_rise_ps >= 4 * DLL_WINDOW * REF_PS - 1.0,
          $sformatf("dll_lock %0.1f ns after dll_en rose, before four windows", ($realtime - dll_en_rise_ps) / 1000.0));
  end

  always @(negedge dll_lock) begin
    dll_lock_falls = dll_lock_falls + 1;
    #1;
    if (rst_n && !dll_lock_may_fall) check(!dll_en, "dll_lock fell while dll_en stayed high");
  end

  // phase error at the PFD while lock is shown
  always @(posedge analog.fb_pfd) begin
    real error_ps;
    error_ps = $realtime - last_ref_ps;
    if (error_ps > REF_PS / 2.0) error_ps = error_ps - REF_PS;
    if (lock && check_phase && rst_n)
      if (error_ps > PHASE_PS || error_ps < -PHASE_PS)
        check(1'b0, $sformatf("lock with %0.1f ps of phase error", error_ps));
  end

  // trace each count window and pick of the band search
  always @(posedge ref_clk) begin
    if (rst_n && dut.u_sequencer.state == S_COUNT && dut.u_sequencer.timer == 0) begin
      count_start_ps = $realtime;
      check(!div_reset && $realtime - div_reset_fall_ps >= 100000.0 - 1.0, "count less than 100 ns after div_reset");
      check($realtime - change_ps >= 16 * REF_PS - 1.0, "count less than 16 cycles after a band or ratio change");
      if (dut.u_sequencer.kind == 2)
        check(preset && $realtime - preset_rise_ps >= 100000.0 - 1.0, "check count less than 100 ns after the preset");
    end
    if (rst_n && dut.u_sequencer.state == S_PICK) begin
      check($realtime - count_start_ps >= 32 * REF_PS - 1.0 && $realtime - count_start_ps <= 33 * REF_PS + 1.0,
            "count window not 32 cycles");
      check($realtime - change_ps >= 48 * REF_PS - 1.0, "band or ratio changed inside a count window");
      $display("count ratio=%0d band=%0d kind=%0d count=%0d expect=%0.3f",
               dut.u_sequencer.work_ratio, band, dut.u_sequencer.kind, dut.u_sequencer.count,
               32.0 * analog.ring_now / ((5 + div) * 400.0e6));
    end
    if (rst_n && dut.u_sequencer.state == S_DECIDE)
      $display("pick ratio=%0d band=%0d cal_fail=%0d",
               dut.u_sequencer.work_ratio, dut.u_sequencer.pick_band, dut.u_sequencer.pick_fail);
  end

  task automatic check_reset_values;
    check({bias_en, settle, reg_en, preset, pfd_reset, div_reset, band, trim, div, lock, cal_fail, dll_en, dll_lock}
          === {1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 3'd0, 6'd0, 2'd0, 1'b0, 4'd0, 1'b0, 1'b0},
          "outputs not at their reset values");
  endtask

  // cold start to lock at the selected ratio
  task automatic cold_start(input integer ratio, output real lock_us);
    logic [31:0] data;
    bit          error;
    reset_dut();
    if (ratio != 3) write_ratio(ratio);
    wait_lock(release_ps, COLD_US, lock_us);
    check(lock_us > 0.0, $sformatf("no lock within %0.1f us of reset at N = %0d", COLD_US, ratio + 5));
    check(div == ratio, "div is not the selected ratio");
    check(band == dut.u_sequencer.band_store[ratio], "band is not the stored band of the ratio");
    apb_read(A_BAND, data, error);
    check(band == data[4 * ratio +: 3], "BAND register differs from the band output");
    apb_read(A_TRIM, data, error);
    check(trim == data[8 * ratio +: 6], "TRIM register differs from the trim output");
    check(trim == table_trim(div, band), "trim is not the table entry of the ratio and band");
    $display("cold ratio=%0d lock_us=%0.3f", ratio, lock_us);
  endtask

  // write a ratio and time the relock
  task automatic change_ratio(input integer ratio, input real limit_us, output real lock_us);
    real write_ps;
    lock_may_fall = 1'b1;
    write_ratio(ratio);
    write_ps = $realtime;
    #1;
    check(!lock, "lock still high after a ratio write");
    check(!dll_en && !dll_lock, "dll_en or dll_lock still high after a ratio write");
    lock_may_fall = 1'b0;
    lock_rises = 0;
    wait_lock(write_ps, limit_us, lock_us);
    check(lock_us > 0.0, $sformatf("no relock within %0.1f us at N = %0d", limit_us, ratio + 5));
    check(div == ratio, "div is not the written ratio");
    check(band == dut.u_sequencer.band_store[ratio], "band is not the stored band of the ratio");
    check(trim == table_trim(div, band), "trim is not the table entry of the ratio and band");
    $display("relock ratio=%0d lock_us=%0.3f", ratio, lock_us);
  endtask

  // cases
  task automatic case_cold(input integer ratio);
    real lock_us;
    cold_start(ratio, lock_us);
    check(cal_fail == 4'd0, "cal_fail at the typical table");
    wait_us(1.0);
    check(lock, "lock lost while holding");
  endtask

  task automatic case_cal_fail;
    real lock_us;
    logic [31:0] data;
    bit error;
    // Slow the ring so that band 7 counts under 29 at N = 8 but not at N = 7 (0.72 to 0.81 of the
    // measured table at vmid)
    analog.freq_scale = 0.76;
    reset_dut();
    wait_lock(release_ps, COLD_US, lock_us);
    check(lock_us < 0.0, "lock with a ring too slow for N = 8");
    check(cal_fail == 4'b1000, $sformatf("cal_fail is %b, not 1000", cal_fail));
    check(preset && pfd_reset, "pump not parked after a failed calibration");
    apb_read(A_STATUS, data, error);
    check(data[11:8] == S_PARK, "state is not parked");
    check(data[7:4] == 4'b1000, "STATUS shows the wrong cal_fail");

    change_ratio(2, RELOCK_US, lock_us);
    check(cal_fail == 4'b1000, "cal_fail of the other ratios changed");
    wait_us(0.5);

    lock_may_fall = 1'b1;
    write_ratio(3);
    wait_lock($realtime, 3.0, lock_us);
    check(lock_us < 0.0, "lock on the failed ratio");
    check(preset && pfd_reset && dut.u_sequencer.state == S_PARK, "pump not parked on the failed ratio");
    check(cal_fail == 4'b1000, "cal_fail lost on the failed ratio");
  endtask

  task automatic case_skew;
    real lock_us;
    cold_start(3, lock_us);
    wait_us(0.3);
    lock_falls = 0;
    analog.fb_skew_ps = -30.0;
    wait_us(1.0);
    analog.fb_skew_ps = 30.0;
    wait_us(1.0);
    analog.fb_jitter = 1'b1;
    wait_us(1.0);
    check(lock && lock_falls == 0, "lock did not hold with fb 30 ps around ref");
  endtask

  task automatic drift(input real scale);
    real start_ps;
    real loss_us;
    real lock_us;
    check_phase   = 1'b0;
    lock_may_fall = 1'b1;
    analog.loop_open  = 1'b1;
    analog.freq_scale = scale;
    start_ps = $realtime;
    while (lock && $realtime - start_ps < 3.0e6) @(posedge ref_clk or negedge lock);
    loss_us = ($realtime - start_ps) / 1.0e6;
    check(!lock && loss_us <= DRIFT_US, $sformatf("drift of %0.2f %% lost lock after %0.3f us", (scale - 1.0) * 100.0, loss_us));
    $display("drift scale=%0.4f loss_us=%0.3f", scale, loss_us);
    analog.loop_open  = 1'b0;
    analog.freq_scale = 1.0;
    wait_lock($realtime, 3.0, lock_us);
    check(lock_us > 0.0, "no lock after the drift ended");
    wait_us(0.5);
    check_phase   = 1'b1;
    lock_may_fall = 1'b0;
  endtask

  task automatic case_drift;
    real lock_us;
    cold_start(3, lock_us);
    wait_us(0.3);
    drift(1.005);
    drift(0.995);
  endtask

  task automatic case_slip;
    real lock_us;
    real start_ps;
    cold_start(1, lock_us);
    wait_us(0.3);
    check_phase   = 1'b0;
    lock_may_fall = 1'b1;
    analog.ceiling_hz = 0.97 * 2.4e9;
    start_ps = $realtime;
    while (lock && $realtime - start_ps < 2.0e6) @(posedge ref_clk or negedge lock);
    check(!lock, "slipping loop still locked");
    $display("slip loss_us=%0.3f", ($realtime - start_ps) / 1.0e6);
    lock_rises = 0;
    wait_us(3.0);
    check(lock_rises == 0 && !lock, "lock declared on a slipping loop");
  endtask

  task automatic case_relock;
    integer order [0:12];
    real    lock_us;
    real    worst_us;
    order = '{0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0};
    cold_start(0, lock_us);
    worst_us = 0.0;
    for (int step = 1; step <= 12; step++) begin
      wait_us(0.3);
      change_ratio(order[step], RELOCK_US, lock_us);
      if (lock_us < 0.0 || lock_us > worst_us) worst_us = (lock_us < 0.0) ? 99.0 : lock_us;
    end
    $display("relock_worst_us=%0.3f", worst_us);
  endtask

  task automatic case_relock_search;
    real lock_us;
    cold_start(0, lock_us);
    wait_us(0.3);
    check_phase = 1'b0;
    analog.freq_scale = 1.2;
    change_ratio(1, RELOCK_US, lock_us);
    check_phase = 1'b1;
    wait_us(0.5);
    check(lock, "lock lost after a relock with a new search");
  endtask

  // exact counts at the edges of the pick rule, one table for each ratio
  integer edge_counts [0:63] = '{
    10, 14, 18, 30, 34, 40, 44, 48,
    20, 23, 26, 29, 32, 36, 40, 45,
    36, 40, 44, 48, 52, 56, 60, 64,
    22, 23, 24, 25, 26, 27, 28, 29,
    35, 40, 44, 48, 52, 56, 60, 64,
    21, 22, 23, 24, 25, 26, 27, 28,
    10, 14, 18, 29, 33, 40, 44, 48,
    10, 14, 18, 31, 34, 40, 44, 48};

  task automatic search_table(input integer table_index, input logic [3:0] fail_expected,
                              input logic [11:0] bands_expected);
    real start_ps;
    for (int index = 0; index < 32; index++) analog.override_count[index] = edge_counts[32 * table_index + index];
    analog.count_override = 1'b1;
    lock_may_fall = 1'b1;
    reset_dut();
    start_ps = $realtime;
    wait (dut.u_sequencer.state == S_RUN || dut.u_sequencer.state == S_PARK || $realtime - start_ps > 4.0e6);
    check(cal_fail == fail_expected, $sformatf("cal_fail %b, expected %b", cal_fail, fail_expected));
    for (int index = 0; index < 4; index++)
      check(dut.u_sequencer.band_store[index] == bands_expected[3 * index +: 3],
            $sformatf("ratio %0d picked band %0d, expected %0d", index, dut.u_sequencer.band_store[index],
                      bands_expected[3 * index +: 3]));
  endtask

  task automatic case_search_edges;
    check_phase = 1'b0;
    search_table(0, 4'b0100, {3'd7, 3'd0, 3'd4, 3'd3});
    search_table(1, 4'b0010, {3'd3, 3'd4, 3'd7, 3'd0});
  endtask

  task automatic case_registers;
    logic [31:0] data;
    bit          error;
    real         lock_us;
    integer      reserved [0:4];
    reserved = '{8'h14, 8'h18, 8'h40, 8'hFC, 8'h01};

    // reset values
    reset_dut();
    apb_read(A_CONTROL, data, error);
    check(data == 32'h13 && !error, "CONTROL reset value");
    apb_read(A_STATUS, data, error);
    check(data[2:0] == 3'b000 && data[7:4] == 4'd0 && !error, "STATUS reset value");
    apb_read(A_BAND, data, error);
    check(data == 32'd0 && !error, "BAND reset value");
    apb_read(A_TRIM, data, error);
    for (int index = 0; index < 4; index++)
      check(!error && data[8 * index +: 6] == table_trim(index, 3'd0), "TRIM reset value");
    apb_read(A_COUNT, data, error);
    check(!error && data[31:16] == 16'd0, "COUNT reserved bits");

    // control register
    apb_write(A_CONTROL, 32'hFFFF_FEF5, error);
    check(!error, "pslverr on CONTROL");
    apb_read(A_CONTROL, data, error);
    check(data == 32'h11, "CONTROL keeps bits other than RATIO and DLL_ENABLE");
    apb_write(A_CONTROL, 32'hFFFF_FEE5, error);
    apb_read(A_CONTROL, data, error);
    check(data == 32'h1, "CONTROL.DLL_ENABLE not cleared by a 0");
    apb_write(A_CONTROL, 32'h0000_0011, error);
    apb_read(A_CONTROL, data, error);
    check(data == 32'h11, "CONTROL.DLL_ENABLE not set by a 1");

    // read-only and reserved addresses
    apb_write(A_BAND, 32'hFFFF_FFFF, error);
    check(error, "no pslverr on a BAND write");
    apb_write(A_TRIM, 32'hFFFF_FFFF, error);
    check(error, "no pslverr on a TRIM write");
    apb_write(A_COUNT, 32'hFFFF_FFFF, error);
    check(error, "no pslverr on a COUNT write");
    for (int index = 0; index < 5; index++) begin
      apb_read(reserved[index], data, error);
      check(error && data == 32'd0, $sformatf("reserved read at %h", reserved[index]));
      apb_write(reserved[index], 32'h0000_0102, error);
      check(error, $sformatf("reserved write at %h", reserved[index]));
    end
    apb_read(A_CONTROL, data, error);
    check(data == 32'h11, "CONTROL changed by a rejected write");

    // lock, band and trim read back after the cold start
    wait_lock(release_ps, COLD_US, lock_us);
    check(lock_us > 0.0, "no lock at N = 6");
    apb_read(A_STATUS, data, error);
    check(data[0] && data[11:8] == S_RUN && data[13:12] == 2'd1, "STATUS in lock");
    apb_read(A_BAND, data, error);
    for (int index = 0; index < 4; index++)
      check(data[4 * index +: 3] == dut.u_sequencer.band_store[index], "BAND field");
    apb_read(A_TRIM, data, error);
    for (int index = 0; index < 4; index++)
      check(data[8 * index +: 6] == table_trim(index, dut.u_sequencer.band_store[index]), "TRIM field");
    apb_read(A_COUNT, data, error);
    check(data[7:0] >= 29 && data[7:0] <= 35, "COUNT holds the last count");

    // sticky loss flag, cleared by writing 1
    lock_may_fall = 1'b1;
    check_phase   = 1'b0;
    analog.loop_open  = 1'b1;
    analog.freq_scale = 1.02;
    wait_us(1.0);
    analog.loop_open  = 1'b0;
    analog.freq_scale = 1.0;
    apb_read(A_STATUS, data, error);
    check(data[1], "STATUS lost flag not set");
    apb_write(A_STATUS, 32'h0000_0001, error);
    check(!error, "pslverr on a STATUS write");
    apb_read(A_STATUS, data, error);
    check(data[1], "STATUS lost flag cleared by a 0");
    apb_write(A_STATUS, 32'h0000_0002, error);
    apb_read(A_STATUS, data, error);
    check(!data[1], "STATUS lost flag not cleared by a 1");

    // calibrate command drops lock and runs the four searches again
    wait_lock($realtime, 3.0, lock_us);
    check(lock_us > 0.0, "no lock after the loss");
    check_phase = 1'b1;
    apb_write(A_CONTROL, 32'h0000_0111, error);
    #1;
    check(!lock && preset, "lock or loop kept through a calibrate command");
    check(!dll_en && !dll_lock, "DLL kept running through a calibrate command");
    wait_lock($realtime, 4.0, lock_us);
    check(lock_us > 0.0, "no lock after a calibrate command");
    apb_read(A_CONTROL, data, error);
    check(data == 32'h11, "CONTROL after a calibrate command");
  endtask

  task automatic case_reset_search;
    real lock_us;
    reset_dut();
    write_ratio(2);
    wait (dut.u_sequencer.work_ratio == 1 && dut.u_sequencer.state == S_COUNT);
    #(20 * REF_PS + 300.0);
    $display("reset during the search of ratio 1");
    rst_n = 1'b0;
    #10;
    check_reset_values();
    #(40000);
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_ps = $realtime;
    write_ratio(2);
    wait_lock(release_ps, COLD_US, lock_us);
    check(lock_us > 0.0, "no lock after a reset during the search");
    check(div == 2, "div after a reset during the search");
    $display("cold ratio=2 lock_us=%0.3f", lock_us);
  endtask

  task automatic check_settle_low(input string where);
    check(settle === 1'b0 && settle_rises == 1, {"settle not low ", where});
  endtask

  // wait for a sequencer state, failing after a limit
  task automatic wait_state(input integer code, input real limit_us);
    real start_ps;
    start_ps = $realtime;
    while (dut.u_sequencer.state != code && $realtime - start_ps < limit_us * 1.0e6) @(posedge ref_clk);
    check(dut.u_sequencer.state == code, $sformatf("state %0d not reached within %0.1f us", code, limit_us));
  endtask

  task automatic case_settle_order;
    logic [31:0] data;
    bit          error;
    real         lock_us;

    // start-up, with STATE 0 shown while settle is high
    reset_dut();
    while (!settle && $realtime - release_ps < 10 * REF_PS) @(posedge ref_clk or posedge settle);
    check(settle, "settle did not rise after the release");
    apb_read(A_STATUS, data, error);
    check(settle && data[11:8] == 4'd0, "STATUS.STATE is not 0 while settle is high");
    while (settle && $realtime - release_ps < COLD_US * 1.0e6) @(posedge ref_clk or negedge settle);
    check(!reg_en && preset && pfd_reset && div_reset, "settle fell after the bias wait");
    while (!reg_en && $realtime - release_ps < COLD_US * 1.0e6) @(posedge ref_clk or posedge reg_en);
    check_settle_low("when reg_en rose");
    wait_state(S_COUNT, 1.0);
    check_settle_low("in the start-up searches");
    wait_lock(release_ps, COLD_US, lock_us);
    check(lock_us > 0.0, "no lock at N = 8");
    check_settle_low("in lock");

    // ratio change with the stored band, then one with a new search
    wait_us(0.3);
    change_ratio(1, RELOCK_US, lock_us);
    check_settle_low("after a ratio change");
    wait_us(0.3);
    check_phase = 1'b0;
    analog.freq_scale = 1.2;
    change_ratio(2, RELOCK_US, lock_us);
    check_settle_low("after a ratio change with a new search");

    // calibrate on the nominal ring
    lock_may_fall = 1'b1;
    analog.freq_scale = 1.0;
    apb_write(A_CONTROL, 32'h0000_0112, error);
    wait_state(S_COUNT, 1.0);
    check_settle_low("in the calibrate searches");
    wait_lock($realtime, 4.0, lock_us);
    check(lock_us > 0.0, "no lock after a calibrate command");
    lock_may_fall = 1'b0;
    check_phase   = 1'b1;
    wait_us(0.5);
    check(lock, "lock lost after the calibrate command");
    check_settle_low("after a calibrate command");
  endtask

  task automatic case_reset_settle;
    real lock_us;
    real rise_delay_ps;
    real rise_ps;

    // reset in the middle of the first settle pulse
    reset_dut();
    while (!settle && $realtime - release_ps < 10 * REF_PS) @(posedge ref_clk or posedge settle);
    rise_delay_ps = $realtime - release_ps;
    repeat (20) @(posedge ref_clk);
    #333;
    check(settle && bias_en && !reg_en, "settle not high before the reset");
    $display("reset while settle is high");
    rst_n = 1'b0;
    #10;
    check_reset_values();
    repeat (10) @(posedge ref_clk);
    #100;
    check_reset_values();

    // the start-up runs again with the full settle pulse
    @(negedge ref_clk);
    rst_n = 1'b1;
    release_ps = $realtime;
    while (!settle && $realtime - release_ps < 10 * REF_PS) @(posedge ref_clk or posedge settle);
    rise_ps = $realtime;
    check(settle && rise_ps - release_ps == rise_delay_ps, "settle rose on another cycle after the second release");
    while (settle && $realtime - release_ps < COLD_US * 1.0e6) @(posedge ref_clk or negedge settle);
    check($realtime - rise_ps == dut.u_sequencer.SETTLE_CYCLES * REF_PS, "settle not high for SETTLE_CYCLES again");
    wait_lock(release_ps, COLD_US, lock_us);
    check(lock_us > 0.0, "no lock after a reset while settle was high");
    check_settle_low("in lock after the second start-up");
    $display("cold ratio=3 lock_us=%0.3f", lock_us);
  endtask

  // DLL enabled one cycle after lock, then locked from its enable
  task automatic dll_after_lock(input integer ratio, output real dll_us);
    wait_dll_en(0.1);
    #1;
    check(dll_en, "dll_en did not rise after lock");
    check(dll_en_rise_ps - lock_rise_ps > REF_PS - 1.0 && dll_en_rise_ps - lock_rise_ps < REF_PS + 1.0,
          $sformatf("dll_en rose %0.1f ns after lock, not one cycle", (dll_en_rise_ps - lock_rise_ps) / 1000.0));
    wait_dll_lock(dll_en_rise_ps, DLL_LOCK_US, dll_us);
    check(dll_us > 0.0, $sformatf("no DLL lock within %0.1f us of dll_en at N = %0d", DLL_LOCK_US, ratio + 5));
    $display("dll ratio=%0d dll_lock_us=%0.3f", ratio, dll_us);
  endtask

  task automatic case_dll_enable;
    logic [31:0] data;
    bit          error;
    real         lock_us;
    real         dll_us;
    real         stuck_ps;
    real         clear_ps;
    integer      falls;
    integer      rises;

    // held off through the start-up, enabled after lock
    reset_dut();
    wait_lock(release_ps, COLD_US, lock_us);
    check(lock_us > 0.0, "no lock at N = 8");
    check(dll_en_rises == 0 && dll_lock_rises == 0, "DLL enabled or locked before the PLL locked");
    dll_after_lock(3, dll_us);
    falls = dll_lock_falls;
    wait_us(1.0);
    check(dll_en && dll_lock && dll_lock_falls == falls, "DLL lock not held for 1 us");
    apb_read(A_STATUS, data, error);
    check(data[0] && data[2], "STATUS.LOCK or STATUS.DLL_LOCK not set in lock");
    apb_read(A_CONTROL, data, error);
    check(data == 32'h13, "CONTROL is not 0x13 in lock");

    // Clamp the line short of a period, so the detector stops dithering. The window under way may
    // still see both levels, and the next one must drop dll_lock.
    dll_lock_may_fall = 1'b1;
    analog.dll_high = 0.95;
    stuck_ps = $realtime;
    while (dll_lock && $realtime - stuck_ps < 3 * DLL_WINDOW * REF_PS) @(posedge ref_clk or negedge dll_lock);
    clear_ps = $realtime;
    #1;
    check(!dll_lock && dll_en, "dll_lock held with the detector stuck early");
    check(clear_ps - stuck_ps <= (2 * DLL_WINDOW + 3) * REF_PS,
          $sformatf("dll_lock fell %0.1f ns after the detector stuck, over two windows", (clear_ps - stuck_ps) / 1000.0));
    $display("dll stuck_to_clear_ns=%0.1f", (clear_ps - stuck_ps) / 1000.0);

    // free the line, and lock returns no sooner than four windows after the bad one
    dll_lock_may_fall = 1'b0;
    analog.dll_high = 1.17;
    wait_dll_lock(clear_ps, DLL_LOCK_US, dll_us);
    check(dll_us > 0.0, "no DLL lock after the detector dithered again");
    check(dll_us * 1.0e6 >= 4 * DLL_WINDOW * REF_PS - 1.0, "dll_lock back before four windows after the bad one");
    $display("dll ratio=3 dll_lock_us=%0.3f", dll_us);

    // host clears DLL_ENABLE with the ratio unchanged
    apb_write(A_CONTROL, 32'h3, error);
    @(posedge ref_clk);
    #1;
    check(!dll_en && !dll_lock && lock, "DLL not stopped one cycle after DLL_ENABLE was cleared");
    rises = dll_en_rises;
    wait_us(1.0);
    check(!dll_en && !dll_lock && dll_en_rises == rises && lock, "DLL restarted or PLL lock lost with DLL_ENABLE clear");
    apb_read(A_STATUS, data, error);
    check(data[0] && !data[2], "STATUS.DLL_LOCK set with DLL_ENABLE clear");

    // host sets it again
    apb_write(A_CONTROL, 32'h13, error);
    @(posedge ref_clk);
    #1;
    check(dll_en, "dll_en not high one cycle after DLL_ENABLE was set");
    wait_dll_lock(dll_en_rise_ps, DLL_LOCK_US, dll_us);
    check(dll_us > 0.0, "no DLL lock after DLL_ENABLE was set again");
    $display("dll ratio=3 dll_lock_us=%0.3f", dll_us);
  endtask

  // a ratio write stops the DLL with lock, and the relock starts it again
  task automatic case_dll_ratio;
    real lock_us;
    real dll_us;
    integer rises;
    cold_start(0, lock_us);
    dll_after_lock(0, dll_us);
    wait_us(0.3);

    change_ratio(3, RELOCK_US, lock_us);
    check(dll_en_rise_ps < lock_rise_ps, "dll_en rose between the write and the relock");
    dll_after_lock(3, dll_us);
    wait_us(0.3);

    // another write while the DLL is still counting its windows
    change_ratio(1, RELOCK_US, lock_us);
    wait_dll_en(0.1);
    check(dll_en, "dll_en did not rise after the relock");
    rises = dll_lock_rises;
    #(2 * DLL_WINDOW * REF_PS);
    check(!dll_lock && dll_lock_rises == rises, "dll_lock high two windows after dll_en rose");
    change_ratio(2, RELOCK_US, lock_us);
    check(dll_lock_rises == rises, "dll_lock rose before the write that stopped the DLL");
    dll_after_lock(2, dll_us);
  endtask

  // loss of PLL lock stops the DLL, and the next lock starts it again
  task automatic case_dll_loss;
    real lock_us;
    real dll_us;
    real start_ps;
    real loss_ps;
    cold_start(3, lock_us);
    dll_after_lock(3, dll_us);
    wait_us(0.3);

    check_phase   = 1'b0;
    lock_may_fall = 1'b1;
    analog.loop_open  = 1'b1;
    analog.freq_scale = 1.02;
    start_ps = $realtime;
    while (lock && $realtime - start_ps < 3.0e6) @(posedge ref_clk or negedge lock);
    loss_ps = $realtime;
    check(!lock, "no loss of lock with the loop open");
    @(posedge ref_clk);
    #1;
    check(!dll_en && !dll_lock, "DLL not stopped one cycle after the loss of lock");
    $display("dll loss of lock at %0.3f us", loss_ps / 1.0e6);

    analog.loop_open  = 1'b0;
    analog.freq_scale = 1.0;
    wait_lock($realtime, 3.0, lock_us);
    check(lock_us > 0.0, "no lock after the loop was closed again");
    lock_may_fall = 1'b0;
    dll_after_lock(3, dll_us);
    wait_us(0.5);
    check_phase = 1'b1;
    check(lock && dll_lock, "lock or DLL lock lost after the relock");
  endtask

  // a line that cannot reach one period, short and then long, never shows DLL lock
  task automatic case_dll_short;
    real lock_us;
    analog.dll_high = 0.95;
    cold_start(0, lock_us);
    wait_dll_en(0.1);
    check(dll_en, "dll_en did not rise after lock");
    wait_us(2.0);
    check(dll_early === 1'b1, "short line does not read early");

    // Lengthen the line while dll_en is still low after the relock, so the model parks it at the new middle.
    change_ratio(3, RELOCK_US, lock_us);
    analog.dll_low  = 1.05;
    analog.dll_mid  = 1.1;
    analog.dll_high = 1.3;
    wait_dll_en(0.1);
    check(dll_en, "dll_en did not rise after the relock");
    wait_us(2.0);
    check(dll_early === 1'b0, "long line does not read late");
    check(dll_en && dll_lock_rises == 0, "DLL lock on a line that cannot reach one period");
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "cold_n8";
    $display("case %s", case_name);
    if (case_name == "cold_n5") case_cold(0);
    else if (case_name == "cold_n6") case_cold(1);
    else if (case_name == "cold_n7") case_cold(2);
    else if (case_name == "cold_n8") case_cold(3);
    else if (case_name == "cal_fail") case_cal_fail();
    else if (case_name == "skew") case_skew();
    else if (case_name == "drift") case_drift();
    else if (case_name == "slip") case_slip();
    else if (case_name == "relock") case_relock();
    else if (case_name == "relock_search") case_relock_search();
    else if (case_name == "registers") case_registers();
    else if (case_name == "search_edges") case_search_edges();
    else if (case_name == "reset_search") case_reset_search();
    else if (case_name == "settle_order") case_settle_order();
    else if (case_name == "reset_settle") case_reset_settle();
    else if (case_name == "dll_enable") case_dll_enable();
    else if (case_name == "dll_ratio") case_dll_ratio();
    else if (case_name == "dll_loss") case_dll_loss();
    else if (case_name == "dll_short") case_dll_short();
    else begin
      $display("ERROR unknown case %s", case_name);
      $fatal(1);
    end
    failures = failures + analog.bias_errors;
    $display("done case=%s checks=%0d failures=%0d", case_name, checks, failures);
    $finish;
  end

endmodule
