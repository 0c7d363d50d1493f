`timescale 1ns / 1ps

module dorac_ctrl (
    input  logic       \ref ,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       near,
    input  logic       ref_lost,
    input  logic       wake,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic       en_bias,
    output logic       en_reg,
    output logic       en_ring,
    output logic       en_ls,
    output logic       en_cp,
    output logic       preset,
    output logic       fast_lock,
    output logic       dac_en,
    output logic [5:0] code,
    output logic [3:0] icp,
    output logic [2:0] band,
    output logic [2:0] m,
    output logic       odd,
    output logic       div_rstb,
    output logic       arm,
    output logic       \strong ,
    output logic       en_sbuf,
    output logic       coil_on
);

  typedef enum logic [3:0] {
    S_RESET   = 4'd0,
    S_POWER   = 4'd1,
    S_BAND    = 4'd2,
    S_DAC     = 4'd3,
    S_GAIN    = 4'd4,
    S_ICP     = 4'd5,
    S_CLOSE   = 4'd6,
    S_LOCKED  = 4'd7,
    S_STANDBY = 4'd8,
    S_WAKE    = 4'd9,
    S_FAIL    = 4'd10
  } state_t;

  localparam int COUNT_BITS = 14;
  localparam logic [COUNT_BITS-1:0] SHORT_WINDOW = 14'd256;
  localparam logic [COUNT_BITS-1:0] LONG_WINDOW = 14'd1024;

  // 12 cycles (240 ns) between a buffer stop and a coil switch, so the stop lasts at least 200 ns
  localparam logic [3:0] STOP_CYCLES = 4'd11;
  localparam logic [4:0] SETTLE_CYCLES = 5'd16;
  localparam logic [6:0] NEAR_CYCLES = 7'd64;
  localparam logic [2:0] UNLOCK_CYCLES = 3'd4;
  localparam logic [11:0] CLOSE_TIMEOUT = 12'd2047;
  localparam logic [1:0] CLOSE_ATTEMPTS = 2'd3;

  // The ring starts at most 158 ns after its enable (ss and -40 C), so the resonant sector buffer waits
  // 220 ns and the grid is never driven through the 186 MHz decoupling resonance.
  localparam logic [3:0] START_CYCLES = 4'd11;

  // fast lock: from a divider release the pump code triples Icp and the filter's R falls to R/sqrt(3)
  localparam logic [6:0] FAST_CYCLES = 7'd100;

  localparam logic [5:0] DAC_MID = 6'd32;
  localparam logic [2:0] BAND_RESET = 3'd4;
  localparam logic [3:0] ICP_RESET = 4'd8;
  localparam logic [4:0] N_RESET = 5'd16;

  // lowest gain (counts per 16 codes over 1024 cycles) for pump codes 0 to 14, code 0 in the low bits
  localparam logic [15*12-1:0] ICP_THRESHOLDS = {
    12'd77, 12'd82, 12'd87, 12'd94, 12'd101, 12'd110, 12'd121, 12'd134,
    12'd149, 12'd169, 12'd195, 12'd231, 12'd283, 12'd366, 12'd517
  };

  // reset synchroniser

  // The fb registers keep the raw reset, since rst_n is released only with the sector stopped and fb
  // still. The falling-edge registers have a second stage of their own, so every register has a whole
  // period to leave reset.
  logic reset_meta, reset_n, reset_fall_n;

  always_ff @(posedge \ref  or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n <= reset_meta;
    end

  always_ff @(negedge \ref  or negedge rst_n)
    if (!rst_n) reset_fall_n <= 1'b0;
    else reset_fall_n <= reset_meta;

  // fb counter: toggle prescaler ahead of a gray counter

  logic fb_toggle;
  logic [COUNT_BITS-2:0] fb_binary, fb_gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_toggle <= 1'b0;
    else fb_toggle <= ~fb_toggle;

  always_ff @(negedge fb_toggle or negedge rst_n)
    if (!rst_n) begin
      fb_binary <= '0;
      fb_gray <= '0;
    end else begin
      fb_binary <= fb_binary + 1'b1;
      fb_gray <= (fb_binary + 1'b1) ^ ((fb_binary + 1'b1) >> 1);
    end

  // The count is sampled on the falling edge of ref. In lock every fb edge sits near a rising edge,
  // so the samples are half a period away from it and the count is exact.
  logic [COUNT_BITS-1:0] sample_first, sample_second;

  always_ff @(negedge \ref  or negedge reset_fall_n)
    if (!reset_fall_n) begin
      sample_first <= '0;
      sample_second <= '0;
    end else begin
      sample_first <= {fb_gray, fb_toggle};
      sample_second <= sample_first;
    end

  // near and ref_lost move with fb, so each passes two flip-flops
  logic near_meta, near_sample, lost_meta, lost_sample;

  always_ff @(posedge \ref  or negedge reset_n)
    if (!reset_n) begin
      near_meta <= 1'b0;
      near_sample <= 1'b0;
      lost_meta <= 1'b0;
      lost_sample <= 1'b0;
    end else begin
      near_meta <= near;
      near_sample <= near_meta;
      lost_meta <= ref_lost;
      lost_sample <= lost_meta;
    end

  logic [COUNT_BITS-1:0] fb_count_now, fb_count_next;

  // converted and registered on the rising edge, so the subtractions below get a whole period
  always_comb begin : gray_to_binary
    logic [COUNT_BITS-2:0] upper;
    upper[COUNT_BITS-2] = sample_second[COUNT_BITS-1];
    for (int i = COUNT_BITS - 3; i >= 0; i--) upper[i] = upper[i+1] ^ sample_second[i+1];
    fb_count_next = {upper, sample_second[0]};
  end

  always_ff @(posedge \ref  or negedge reset_n)
    if (!reset_n) fb_count_now <= '0;
    else fb_count_now <= fb_count_next;

  // wake request, held while ref is stopped

  state_t state;
  logic [2:0] phase;
  logic wake_held, wake_meta, wake_sync, wake_taken, wake_clear;

  // The wake pin clocks its own flip-flop, so a wake needs no reference. Reset and the cycle after STANDBY
  // takes the wake clear it, and so does any other state once the wake has passed the synchroniser: a wake
  // on the pin means nothing outside standby, and held it would turn the next standby into a wake. LOCKED
  // and FAIL take a standby request a cycle after its write, before a wake that rises with the write is
  // synchronised, and STANDBY's stop sequence keeps it, so a wake during the standby entry is kept.
  always_ff @(posedge wake or posedge wake_clear)
    if (wake_clear) wake_held <= 1'b0;
    else wake_held <= 1'b1;

  always_ff @(posedge \ref  or negedge reset_n)
    if (!reset_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
      wake_clear <= 1'b1;
    end else begin
      wake_meta <= wake_held;
      wake_sync <= wake_meta;
      wake_clear <= wake_taken || (state != S_STANDBY && wake_sync);
    end

  // registers

  logic enable, standby_request, wake_request, retry_request, code_override, mode_override, fast_lock_enable;
  logic [3:0] icp_code;
  logic mode_written;
  logic [4:0] n_value;
  logic n_error, fail_flag, locked_flag, codes_valid;
  logic [COUNT_BITS-1:0] last_count;
  logic [11:0] gain;
  logic write_n, n_valid, resonant;

  assign write_n = we && addr == 4'd1;
  assign n_valid = wdata >= 8'd8 && wdata <= 8'd16;
  assign resonant = mode_override ? mode_written : n_value >= 5'd12;
  assign m = n_value[3:1];
  assign odd = n_value[0];

  always_comb begin
    case (addr)
      4'd0: rdata = {1'b0, fast_lock_enable, mode_override, code_override, retry_request, wake_request,
                     standby_request, enable};
      4'd1: rdata = {3'b000, n_value};
      4'd2: rdata = {codes_valid, n_error, fail_flag, locked_flag, state};
      4'd3: rdata = {5'b00000, band};
      4'd4: rdata = {2'b00, code};
      4'd5: rdata = {4'h0, icp_code};
      4'd6: rdata = {4'h0, mode_override, mode_written, \strong , coil_on};
      4'd7: rdata = last_count[7:0];
      4'd8: rdata = {2'b00, last_count[COUNT_BITS-1:8]};
      4'd9: rdata = gain[7:0];
      4'd10: rdata = {4'h0, gain[11:8]};
      default: rdata = 8'h00;
    endcase
  end

  // count windows

  logic window_request, window_long, window_settle;
  logic [COUNT_BITS-1:0] window_base, window_left, window_count;
  logic [4:0] settle_left;
  logic window_busy, window_done;

  always_ff @(posedge \ref  or negedge reset_n)
    if (!reset_n) begin
      window_base <= '0;
      window_left <= '0;
      window_count <= '0;
      settle_left <= '0;
      window_busy <= 1'b0;
      window_done <= 1'b0;
      last_count <= '0;
    end else begin
      window_done <= 1'b0;
      if (window_request) begin
        window_busy <= 1'b1;
        window_left <= window_long ? LONG_WINDOW : SHORT_WINDOW;
        settle_left <= window_settle ? SETTLE_CYCLES : 5'd0;
        window_base <= fb_count_now;
      end else if (window_busy) begin
        if (settle_left != 0) begin
          settle_left <= settle_left - 1'b1;
          window_base <= fb_count_now;
        end else if (window_left != 1) begin
          window_left <= window_left - 1'b1;
        end else begin
          window_count <= fb_count_now - window_base;
          last_count <= fb_count_now - window_base;
          window_busy <= 1'b0;
          window_done <= 1'b1;
        end
      end
    end

  // sequencer

  logic [3:0] stop_cycles, wait_cycles;
  logic [6:0] near_run;
  logic [2:0] far_run;
  logic [11:0] close_cycles;
  logic [2:0] trial_bit;
  logic [5:0] dac_bit, searched_code;
  logic kept_any, rejected_any, band_stepped, arm_request;
  logic [COUNT_BITS-1:0] kept_count, rejected_count, low_count;
  logic signed [4:0] band_found;

  function automatic logic [2:0] clamp_band(input logic signed [4:0] value);
    if (value < 0) return 3'd0;
    if (value > 7) return 3'd7;
    return value[2:0];
  endfunction

  function automatic logic [3:0] pump_code(input logic [11:0] counts);
    for (int c = 0; c < 15; c++)
      if (counts >= ICP_THRESHOLDS[c*12 +: 12]) return 4'(c);
    return 4'd15;
  endfunction

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] a,
                                                     input logic [COUNT_BITS-1:0] b);
    return a > b ? a - b : b - a;
  endfunction

  function automatic logic [5:0] gain_start(input logic [5:0] searched);
    if (searched < 6'd8) return 6'd0;
    if (searched > 6'd55) return 6'd47;
    return searched - 6'd8;
  endfunction

  logic fast, dac_slow;
  logic [2:0] band_kept;
  logic [5:0] code_kept;
  logic [2:0] far_next;

  assign fast = window_count > SHORT_WINDOW;
  assign band_kept = fast ? band : band & ~trial_bit;
  assign dac_slow = window_count <= SHORT_WINDOW;
  assign code_kept = dac_slow ? code : code & ~dac_bit;
  assign far_next = near_sample ? 3'd0 : far_run + 1'b1;

  logic closing, lock_now, unlock, to_dac, timeout, give_up;
  logic disable_write, wake_done, release_now;
  logic [3:0] ring_age;
  logic [1:0] close_failures;

  assign closing = state == S_CLOSE && phase == 3'd2;
  assign lock_now = closing && window_done && near_run == NEAR_CYCLES && window_count == SHORT_WINDOW;
  assign unlock = state == S_LOCKED && (far_next == UNLOCK_CYCLES
                  || window_done && distance(window_count, SHORT_WINDOW) > 1);
  assign to_dac = (closing || state == S_LOCKED) && (lost_sample || unlock);
  assign timeout = closing && close_cycles == CLOSE_TIMEOUT && !to_dac && !lock_now;
  assign give_up = timeout && close_failures == CLOSE_ATTEMPTS - 1'b1;

  assign disable_write = we && addr == 4'd0 && !wdata[0];
  assign wake_taken = state == S_STANDBY && phase >= 3'd2 && enable && !disable_write
                      && (wake_sync || wake_request);

  // CLOSE entry from WAKE, a cycle after the buffer's start in resonant mode
  assign wake_done = state == S_WAKE && ring_age == START_CYCLES - 1'b1 && (!resonant || en_sbuf);
  assign release_now = state == S_CLOSE && phase == 3'd1 || wake_done;

  always_ff @(posedge \ref  or negedge reset_n)
    if (!reset_n) begin
      state <= S_RESET;
      phase <= '0;
      enable <= 1'b0;
      standby_request <= 1'b0;
      wake_request <= 1'b0;
      retry_request <= 1'b0;
      code_override <= 1'b0;
      mode_override <= 1'b0;
      fast_lock_enable <= 1'b1;
      mode_written <= 1'b0;
      n_value <= N_RESET;
      n_error <= 1'b0;
      fail_flag <= 1'b0;
      locked_flag <= 1'b0;
      codes_valid <= 1'b0;
      gain <= '0;
      window_request <= 1'b0;
      window_long <= 1'b0;
      window_settle <= 1'b0;
      stop_cycles <= '0;
      wait_cycles <= '0;
      ring_age <= '0;
      near_run <= '0;
      far_run <= '0;
      close_cycles <= '0;
      close_failures <= '0;
      trial_bit <= '0;
      dac_bit <= '0;
      searched_code <= DAC_MID;
      kept_any <= 1'b0;
      rejected_any <= 1'b0;
      band_stepped <= 1'b0;
      arm_request <= 1'b0;
      kept_count <= '0;
      rejected_count <= '0;
      low_count <= '0;
      band_found <= '0;
      en_bias <= 1'b0;
      en_reg <= 1'b0;
      en_ring <= 1'b0;
      en_ls <= 1'b0;
      en_cp <= 1'b0;
      preset <= 1'b0;
      dac_en <= 1'b0;
      code <= DAC_MID;
      icp_code <= ICP_RESET;
      band <= BAND_RESET;
      div_rstb <= 1'b0;
      \strong  <= 1'b0;
      en_sbuf <= 1'b0;
      coil_on <= 1'b0;
    end else begin
      window_request <= 1'b0;

      if (en_sbuf) stop_cycles <= '0;
      else if (stop_cycles != 4'hf) stop_cycles <= stop_cycles + 1'b1;

      if (!en_ring) ring_age <= '0;
      else if (ring_age != START_CYCLES - 1'b1) ring_age <= ring_age + 1'b1;

      // requests that the present state cannot take
      if (state != S_LOCKED && state != S_FAIL) standby_request <= 1'b0;
      if (state != S_STANDBY) wake_request <= 1'b0;
      if (state != S_FAIL) retry_request <= 1'b0;

      // register writes
      if (we) begin
        case (addr)
          4'd0: begin
            enable <= wdata[0];
            code_override <= wdata[4];
            mode_override <= wdata[5];
            fast_lock_enable <= wdata[6];
          end
          4'd1: begin
            n_error <= !n_valid;
            if (n_valid) begin
              n_value <= wdata[4:0];
              codes_valid <= 1'b0;
            end
          end
          4'd3: band <= wdata[2:0];
          4'd4: code <= wdata[5:0];
          4'd5: icp_code <= wdata[3:0];
          4'd6: mode_written <= wdata[2];
          default: ;
        endcase
      end

      case (state)
        S_RESET: begin
          if (enable) begin
            state <= S_POWER;
            phase <= '0;
          end
        end

        // blocks on with the DAC presetting the filter, coils set with the buffer stopped
        S_POWER: begin
          en_bias <= 1'b1;
          en_reg <= 1'b1;
          en_ring <= 1'b1;
          en_ls <= 1'b1;
          en_cp <= 1'b1;
          dac_en <= 1'b1;
          preset <= 1'b1;
          div_rstb <= 1'b1;
          \strong  <= !resonant;
          arm_request <= 1'b0;
          locked_flag <= 1'b0;
          fail_flag <= 1'b0;
          close_failures <= '0;
          wait_cycles <= wait_cycles + 1'b1;
          case (phase)
            3'd0: begin
              if (!code_override) code <= DAC_MID;
              wait_cycles <= '0;
              if (coil_on == resonant) begin
                if (!resonant) en_sbuf <= 1'b1;
                phase <= 3'd2;
              end else begin
                en_sbuf <= 1'b0;
                phase <= 3'd1;
              end
            end
            3'd1: begin
              if (coil_on != resonant && !en_sbuf && stop_cycles >= STOP_CYCLES) begin
                coil_on <= resonant;
                wait_cycles <= '0;
              end else if (coil_on == resonant && wait_cycles == STOP_CYCLES) begin
                if (!resonant) en_sbuf <= 1'b1;
                wait_cycles <= '0;
                phase <= 3'd2;
              end
            end

            // the preset settles from the buffer's start, which waits for the ring in resonant mode
            default: begin
              if (!resonant || ring_age == START_CYCLES - 1'b1) en_sbuf <= 1'b1;
              if (!en_sbuf) begin
                wait_cycles <= '0;
              end else if (wait_cycles == SETTLE_CYCLES[3:0] - 1'b1) begin
                phase <= '0;
                if (code_override) begin
                  state <= S_CLOSE;
                end else begin
                  state <= S_BAND;
                  \strong  <= 1'b1;
                  band <= 3'd4;
                  code <= DAC_MID;
                  trial_bit <= 3'd4;
                  kept_any <= 1'b0;
                  rejected_any <= 1'b0;
                  band_stepped <= 1'b0;
                  window_request <= 1'b1;
                  window_long <= 1'b0;
                  window_settle <= 1'b1;
                end
              end
            end
          endcase
        end

        // blocks and coils on since the wake was taken, dividers held until CLOSE
        S_WAKE: begin
          if (resonant && ring_age == START_CYCLES - 1'b1) en_sbuf <= 1'b1;
        end

        // band by successive approximation at mid-code, band 0 the fastest
        S_BAND: begin
          case (phase)
            3'd0: if (window_done) begin
              if (fast) begin
                kept_any <= 1'b1;
                kept_count <= window_count;
              end else begin
                rejected_any <= 1'b1;
                rejected_count <= window_count;
              end
              if (trial_bit != 3'd1) begin
                band <= band_kept | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                window_request <= 1'b1;
              end else if (!kept_any && !fast) begin
                band <= 3'd0;
                phase <= 3'd1;
                window_request <= 1'b1;
              end else begin
                band <= band_kept;
                phase <= 3'd2;
              end
            end

            // band 0 itself, never a trial of the search
            3'd1: if (window_done) begin
              if (fast) begin
                kept_count <= window_count;
                phase <= 3'd2;
              end else begin
                band_found <= -5'sd1;
                phase <= 3'd3;
              end
            end

            // the nearer of the two bands around the target, or one past the slowest
            3'd2: begin
              if (!rejected_any) band_found <= 5'sd8;
              else if (distance(kept_count, SHORT_WINDOW) <= distance(rejected_count, SHORT_WINDOW))
                band_found <= $signed({2'b00, band});
              else band_found <= $signed({2'b00, band}) + 5'sd1;
              phase <= 3'd3;
            end

            default: begin
              band <= clamp_band(band_found);
              state <= S_DAC;
              phase <= '0;
              code <= DAC_MID;
              dac_bit <= 6'd32;
              window_request <= 1'b1;
            end
          endcase
        end

        // DAC code by successive approximation to the target count
        S_DAC: begin
          if (phase == 3'd0 && window_done) begin
            if (dac_bit != 6'd1) begin
              code <= code_kept | (dac_bit >> 1);
              dac_bit <= dac_bit >> 1;
              window_request <= 1'b1;
            end else if (code_kept == 6'd63 && window_count < SHORT_WINDOW) begin
              phase <= 3'd2;
            end else if (code_kept == 6'd0) begin
              code <= 6'd0;
              phase <= 3'd1;
              window_request <= 1'b1;
            end else begin
              searched_code <= code_kept;
              code <= gain_start(code_kept);
              state <= S_GAIN;
              phase <= '0;
              window_request <= 1'b1;
              window_long <= 1'b1;
            end
          end else if (phase == 3'd1 && window_done) begin
            if (window_count > SHORT_WINDOW) begin
              phase <= 3'd3;
            end else begin
              searched_code <= 6'd0;
              code <= 6'd0;
              state <= S_GAIN;
              phase <= '0;
              window_request <= 1'b1;
              window_long <= 1'b1;
            end
          end else if (phase >= 3'd2) begin
            // saturated: one band step toward the target, and FAIL in an end band
            if (band_stepped || (phase == 3'd2 ? band == 3'd0 : band == 3'd7)) begin
              fail_flag <= 1'b1;
              codes_valid <= 1'b0;
              state <= S_FAIL;
            end else begin
              band <= phase == 3'd2 ? band - 1'b1 : band + 1'b1;
              band_stepped <= 1'b1;
              code <= DAC_MID;
              dac_bit <= 6'd32;
              phase <= '0;
              window_request <= 1'b1;
            end
          end
        end

        // counts 16 codes apart over 1024 cycles
        S_GAIN: begin
          if (window_done) begin
            if (phase == 3'd0) begin
              low_count <= window_count;
              code <= code + 6'd16;
              phase <= 3'd1;
              window_request <= 1'b1;
            end else begin
              code <= searched_code;
              wait_cycles <= '0;
              if (window_count > low_count && window_count - low_count < 14'd4096) begin
                gain <= 12'(window_count - low_count);
                state <= S_ICP;
              end else begin
                fail_flag <= 1'b1;
                codes_valid <= 1'b0;
                state <= S_FAIL;
              end
            end
          end
        end

        S_ICP: begin
          if (!code_override) icp_code <= pump_code(gain);
          codes_valid <= 1'b1;
          wait_cycles <= wait_cycles + 1'b1;
          if (wait_cycles == SETTLE_CYCLES[3:0] - 1'b1) begin
            state <= S_CLOSE;
            phase <= '0;
          end
        end

        // dividers held for one cycle, released below with arm low; arm follows half a cycle later
        S_CLOSE: begin
          case (phase)
            3'd0: begin
              div_rstb <= 1'b0;
              arm_request <= 1'b0;
              phase <= 3'd1;
            end
            3'd1: ;
            default: begin
              close_cycles <= close_cycles + 1'b1;
              if (!near_sample) near_run <= '0;
              else if (near_run != NEAR_CYCLES) near_run <= near_run + 1'b1;
              if (window_done) window_request <= 1'b1;

              if (lock_now && !to_dac) begin
                state <= S_LOCKED;
                locked_flag <= 1'b1;
                far_run <= '0;
                close_failures <= '0;
              end
            end
          endcase
        end

        S_LOCKED: begin
          far_run <= far_next;
          if (window_done) window_request <= 1'b1;
          if (!to_dac && standby_request) begin
            standby_request <= 1'b0;
            state <= S_STANDBY;
            phase <= '0;
            locked_flag <= 1'b0;
          end
        end

        // buffer stopped with the pump, then coils open, then regulator and ring off
        S_STANDBY: begin
          en_cp <= 1'b0;
          arm_request <= 1'b0;
          preset <= 1'b0;
          dac_en <= 1'b0;
          en_sbuf <= 1'b0;
          case (phase)
            3'd0: if (!en_sbuf && stop_cycles >= STOP_CYCLES) begin
              coil_on <= 1'b0;
              phase <= 3'd1;
            end
            3'd1: begin
              en_reg <= 1'b0;
              en_ring <= 1'b0;
              en_ls <= 1'b0;
              en_bias <= 1'b0;
              div_rstb <= 1'b0;
              phase <= 3'd2;
            end
            default: begin
              if (!enable) begin
                state <= S_RESET;
                phase <= '0;
              end else if (wake_taken) begin
                // blocks on at once, and the coils set for the mode when the codes are kept
                wake_request <= 1'b0;
                phase <= '0;
                en_bias <= 1'b1;
                en_reg <= 1'b1;
                en_ring <= 1'b1;
                en_ls <= 1'b1;
                en_cp <= 1'b1;
                dac_en <= 1'b1;
                preset <= 1'b1;
                if (codes_valid) begin
                  state <= S_WAKE;
                  coil_on <= resonant;
                  en_sbuf <= !resonant;
                  \strong  <= !resonant;
                end else begin
                  state <= S_POWER;
                end
              end
            end
          endcase
        end

        // the stop sequence runs on a standby request, as from LOCKED
        S_FAIL: begin
          if (standby_request) begin
            standby_request <= 1'b0;
            state <= S_STANDBY;
            phase <= '0;
          end else if (retry_request) begin
            retry_request <= 1'b0;
            state <= S_POWER;
            phase <= '0;
          end
        end

        default: state <= S_RESET;
      endcase

      // divider release on a rising edge with arm low, from CLOSE's held cycle or straight from WAKE
      if (release_now) begin
        state <= S_CLOSE;
        div_rstb <= 1'b1;
        preset <= 1'b0;
        dac_en <= 1'b0;
        en_cp <= 1'b1;
        arm_request <= 1'b1;
        if (resonant) \strong  <= 1'b0;
        close_cycles <= '0;
        near_run <= '0;
        phase <= 3'd2;
        window_request <= 1'b1;
        window_long <= 1'b0;
        window_settle <= 1'b0;
      end

      // back to the DAC search, to the band search when CLOSE times out, or FAIL after the last attempt
      if (give_up) begin
        state <= S_FAIL;
        phase <= '0;
        fail_flag <= 1'b1;
        codes_valid <= 1'b0;
        arm_request <= 1'b0;
        preset <= 1'b1;
        dac_en <= 1'b1;
      end else if (to_dac || timeout) begin
        if (to_dac) state <= S_DAC;
        else state <= S_BAND;
        if (timeout) close_failures <= close_failures + 1'b1;
        phase <= '0;
        locked_flag <= 1'b0;
        preset <= 1'b1;
        dac_en <= 1'b1;
        arm_request <= 1'b0;
        \strong  <= 1'b1;
        code <= DAC_MID;
        dac_bit <= 6'd32;
        trial_bit <= 3'd4;
        kept_any <= 1'b0;
        rejected_any <= 1'b0;
        band_stepped <= 1'b0;
        window_request <= 1'b1;
        window_long <= 1'b0;
        window_settle <= 1'b1;
        if (timeout) band <= 3'd4;
      end

      // a valid N restarts from POWER; in standby it waits for the wake
      if (write_n && n_valid && state != S_RESET && state != S_STANDBY) begin
        state <= S_POWER;
        phase <= '0;
        locked_flag <= 1'b0;
        arm_request <= 1'b0;
      end

      // disabling stops the buffer through the standby sequence first
      if (disable_write && state != S_RESET && state != S_STANDBY) begin
        state <= S_STANDBY;
        phase <= '0;
        locked_flag <= 1'b0;
        codes_valid <= 1'b0;
      end

      // requests written now, kept for the next cycle
      if (we && addr == 4'd0) begin
        if (wdata[1]) standby_request <= 1'b1;
        if (wdata[2]) wake_request <= 1'b1;
        if (wdata[3]) retry_request <= 1'b1;
      end
    end

  always_ff @(negedge \ref  or negedge reset_fall_n)
    if (!reset_fall_n) arm <= 1'b0;
    else arm <= arm_request;

  // fast lock

  // The count loads on the release edge and runs while the loop stays closed, so the pump code and the
  // filter switch return together on the edge FAST_CYCLES after the release.
  logic [6:0] fast_left, fast_next;
  logic closed_next;

  function automatic logic [3:0] fast_code(input logic [3:0] normal);
    if (normal > 4'd3) return 4'd15;
    return 4'(3 * normal + 4);
  endfunction

  assign closed_next = (state == S_CLOSE || state == S_LOCKED) && !to_dac && !timeout && !disable_write
                       && !(write_n && n_valid) && !(state == S_LOCKED && standby_request);

  always_comb begin
    fast_next = '0;
    if (release_now) fast_next = fast_lock_enable ? FAST_CYCLES : '0;
    else if (fast_left != 0 && closed_next) fast_next = fast_left - 1'b1;
  end

  always_ff @(posedge \ref  or negedge reset_n)
    if (!reset_n) begin
      fast_left <= '0;
      fast_lock <= 1'b0;
      icp <= ICP_RESET;
    end else begin
      fast_left <= fast_next;
      fast_lock <= fast_next != 0;
      icp <= fast_next != 0 ? fast_code(icp_code) : icp_code;
    end

endmodule
