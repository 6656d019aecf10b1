// Start-up and band search sequencer
`timescale 1ns / 1ps

module nikel_sequencer (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [7:0]      fb_count,
  input  logic [1:0]      ratio,
  input  logic            ratio_write,
  input  logic [1:0]      ratio_next,
  input  logic            calibrate,
  input  logic [3:0][5:0] trim_table,
  input  logic            lock,
  input  logic            dll_enable,
  output logic            bias_en,
  output logic            settle,
  output logic            reg_en,
  output logic            preset,
  output logic            pfd_reset,
  output logic            div_reset,
  output logic [2:0]      band,
  output logic [5:0]      trim,
  output logic [1:0]      div,
  output logic            run,
  output logic [3:0]      state_code,
  output logic [3:0][2:0] band_store,
  output logic [3:0]      cal_fail,
  output logic [7:0]      count,
  output logic            dll_en,
  output logic            dll_stop
);

  // settle stays high until the preset buffer has charged the loop filter to vmid (about 1 us at ss with
  // the capacitors 20 % high), so vref has settled when the filters go in and before the first count.
  localparam int SETTLE_CYCLES      = 512;
  localparam int SETTLE_GAP         = 16;
  localparam int BIAS_START_CYCLES  = 80;
  localparam int PRESET_CYCLES      = 40;
  localparam int BAND_SETTLE_CYCLES = 16;
  localparam int COUNT_CYCLES       = 32;
  localparam int TARGET             = 32;
  localparam int ACCEPT             = 3;

  // The bias wait grows with SETTLE_CYCLES, so settle always falls SETTLE_GAP cycles before reg_en
  // rises. It never drops below the cycles that cover the bias start.
  localparam int BIAS_CYCLES = (SETTLE_CYCLES + SETTLE_GAP > BIAS_START_CYCLES)
                             ? SETTLE_CYCLES + SETTLE_GAP : BIAS_START_CYCLES;
  localparam int TIMER_BITS  = (BIAS_CYCLES > 255) ? $clog2(BIAS_CYCLES + 1) : 8;

  typedef enum logic [3:0] {
    S_BIAS   = 4'd0,
    S_PRESET = 4'd1,
    S_SETTLE = 4'd2,
    S_COUNT  = 4'd3,
    S_PICK   = 4'd4,
    S_DECIDE = 4'd5,
    S_LOAD   = 4'd6,
    S_RUN    = 4'd7,
    S_PARK   = 4'd8,
    S_RELOCK = 4'd9
  } state_t;

  typedef enum logic [1:0] {
    K_TRIAL = 2'd0,
    K_ZERO  = 2'd1,
    K_CHECK = 2'd2
  } kind_t;

  state_t     state;
  kind_t      kind;
  logic [TIMER_BITS-1:0] timer;
  logic       sweep;
  logic [1:0] work_ratio;
  logic [1:0] trial;
  logic [2:0] trial_bit;
  logic [2:0] keep_band;
  logic [7:0] keep_count;
  logic [7:0] above_count;
  logic [7:0] fb_start;
  logic [7:0] window_count;
  logic [2:0] kept;
  logic [7:0] keep_error;
  logic [7:0] above_error;
  logic       take_above;
  logic [2:0] pick_band;
  logic [7:0] pick_count;
  logic       pick_fail;
  logic       count_good;

  assign run        = (state == S_RUN);
  assign state_code = state;

  // window count and its distance from the target
  assign window_count = fb_count - fb_start;
  assign count_good   = (count >= 8'(TARGET - ACCEPT)) && (count <= 8'(TARGET + ACCEPT));

  // keep the trial band unless it counted fast
  assign trial_bit = 3'b100 >> trial;
  assign kept      = (count <= 8'(TARGET)) ? band : keep_band;

  // neighbour across the target, slower band on a tie
  assign keep_error  = (keep_count > 8'(TARGET)) ? keep_count - 8'(TARGET) : 8'(TARGET) - keep_count;
  assign above_error = (above_count > 8'(TARGET)) ? above_count - 8'(TARGET) : 8'(TARGET) - above_count;
  assign take_above  = (keep_count < 8'(TARGET)) && (keep_band != 3'd7) && (above_error < keep_error);
  assign pick_band   = take_above ? keep_band + 3'd1 : keep_band;
  assign pick_count  = take_above ? above_count : keep_count;
  assign pick_fail   = ((pick_band == 3'd7) && (pick_count < 8'(TARGET - ACCEPT)))
                     || ((pick_band == 3'd0) && (pick_count > 8'(TARGET + ACCEPT)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_BIAS;
      kind        <= K_TRIAL;
      timer       <= '0;
      sweep       <= 1'b1;
      work_ratio  <= 2'd0;
      trial       <= 2'd0;
      keep_band   <= 3'd0;
      keep_count  <= 8'd0;
      above_count <= 8'd0;
      fb_start    <= 8'd0;
      count       <= 8'd0;
      bias_en     <= 1'b0;
      settle      <= 1'b0;
      reg_en      <= 1'b0;
      preset      <= 1'b1;
      pfd_reset   <= 1'b1;
      div_reset   <= 1'b1;
      band        <= 3'd0;
      trim        <= 6'd0;
      div         <= 2'd0;
      band_store  <= '0;
      cal_fail    <= 4'd0;
    end else begin
      timer <= timer + TIMER_BITS'(1);

      // calibrate all four ratios on command
      if (calibrate && state != S_BIAS) begin
        state      <= S_PRESET;
        timer      <= '0;
        preset     <= 1'b1;
        pfd_reset  <= 1'b1;
        sweep      <= 1'b1;
        work_ratio <= 2'd0;
        div        <= 2'd0;
        band       <= 3'd4;
        kind       <= K_TRIAL;
        trial      <= 2'd0;
        keep_band  <= 3'd0;

      // park the loop on a new ratio and load its stored band and trim
      end else if (ratio_write && !sweep) begin
        state      <= S_RELOCK;
        timer      <= '0;
        preset     <= 1'b1;
        pfd_reset  <= 1'b1;
        work_ratio <= ratio_next;
        div        <= ratio_next;
        band       <= band_store[ratio_next];
        trim       <= trim_table[ratio_next];

      end else begin
        case (state)
          // bias first with its filters bypassed, then the regulator with the pump parked
          S_BIAS: begin
            bias_en <= 1'b1;
            settle  <= (timer < TIMER_BITS'(SETTLE_CYCLES));
            if (timer == TIMER_BITS'(BIAS_CYCLES)) begin
              state      <= S_PRESET;
              timer      <= '0;
              reg_en     <= 1'b1;
              div_reset  <= 1'b0;
              work_ratio <= 2'd0;
              div        <= 2'd0;
              band       <= 3'd4;
              kind       <= K_TRIAL;
              trial      <= 2'd0;
              keep_band  <= 3'd0;
            end
          end

          // hold the preset before the first count
          S_PRESET: begin
            if (timer == TIMER_BITS'(PRESET_CYCLES - 1)) begin
              state    <= S_COUNT;
              timer    <= '0;
              fb_start <= fb_count;
            end
          end

          S_RELOCK: begin
            if (timer == TIMER_BITS'(PRESET_CYCLES - 1)) begin
              state    <= S_COUNT;
              timer    <= '0;
              kind     <= K_CHECK;
              fb_start <= fb_count;
            end
          end

          S_SETTLE: begin
            if (timer == TIMER_BITS'(BAND_SETTLE_CYCLES - 1)) begin
              state    <= S_COUNT;
              timer    <= '0;
              fb_start <= fb_count;
            end
          end

          S_COUNT: begin
            if (timer == TIMER_BITS'(COUNT_CYCLES - 1)) begin
              state <= S_PICK;
              count <= window_count;
            end
          end

          S_PICK: begin
            timer <= '0;
            case (kind)
              // search the band bits, MSB first
              K_TRIAL: begin
                if (count <= 8'(TARGET)) begin
                  keep_band  <= band;
                  keep_count <= count;
                end else begin
                  above_count <= count;
                end
                if (trial != 2'd2) begin
                  state <= S_SETTLE;
                  trial <= trial + 2'd1;
                  band  <= kept | (trial_bit >> 1);
                end else if (kept == 3'd0) begin
                  state <= S_SETTLE;
                  kind  <= K_ZERO;
                  band  <= 3'd0;
                end else begin
                  state <= S_DECIDE;
                end
              end

              // slowest band, counted only when every trial ran fast
              K_ZERO: begin
                keep_count <= count;
                state      <= S_DECIDE;
              end

              // one count on the stored band after a ratio change
              default: begin
                if (count_good) begin
                  cal_fail[work_ratio] <= 1'b0;
                  state                <= S_RUN;
                  preset               <= 1'b0;
                  pfd_reset            <= 1'b0;
                end else begin
                  state     <= S_SETTLE;
                  kind      <= K_TRIAL;
                  trial     <= 2'd0;
                  keep_band <= 3'd0;
                  band      <= 3'd4;
                end
              end
            endcase
          end

          // store the pick, then the next ratio or the selected one
          S_DECIDE: begin
            timer                  <= '0;
            band_store[work_ratio] <= pick_band;
            cal_fail[work_ratio]   <= pick_fail;
            kind                   <= K_TRIAL;
            trial                  <= 2'd0;
            keep_band              <= 3'd0;
            if (sweep && work_ratio != 2'd3) begin
              state      <= S_SETTLE;
              work_ratio <= work_ratio + 2'd1;
              div        <= work_ratio + 2'd1;
              band       <= 3'd4;
            end else begin
              state <= S_LOAD;
              sweep <= 1'b0;
            end
          end

          // load the selected ratio and release the loop after the settling time
          S_LOAD: begin
            if (timer == '0) begin
              work_ratio <= ratio;
              div        <= ratio;
              band       <= band_store[ratio];
              trim       <= trim_table[ratio];
            end else if (timer == TIMER_BITS'(BAND_SETTLE_CYCLES)) begin
              if (cal_fail[work_ratio]) begin
                state <= S_PARK;
              end else begin
                state     <= S_RUN;
                preset    <= 1'b0;
                pfd_reset <= 1'b0;
              end
            end
          end

          default: timer <= '0;
        endcase
      end
    end
  end

  // Run the strobe DLL only on a locked loop and with the host's permission. A ratio write or
  // calibrate stops it on the same edge as lock falls, a loss of lock or a cleared enable one
  // cycle after.
  assign dll_stop = !lock || !dll_enable || ratio_write || calibrate;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      dll_en <= 1'b0;
    else
      dll_en <= !dll_stop;
  end

endmodule
