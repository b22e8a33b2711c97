// Start-up sequencer, band search, lock detector, tracker and registers of the Aitra clock generator.
`timescale 1ns / 1ps

module aitra_logic (
  input  logic       ref_on,
  input  logic       div,
  input  logic       rst_n,
  input  logic       hi,
  input  logic       lo,
  input  logic       reg_write,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       pd,
  output logic       preset,
  output logic       hold,
  output logic       bypass,
  output logic       gate_en,
  output logic [4:0] n,
  output logic [5:0] band,
  output logic       lock,
  output logic       loss_of_lock,
  output logic       no_band_fits,
  output logic       bad_ratio,
  output logic [3:0] state
);

  // REGISTER MAP
  localparam logic [1:0] ADDRESS_CTRL   = 2'd0;
  localparam logic [1:0] ADDRESS_RATIO  = 2'd1;
  localparam logic [1:0] ADDRESS_STATUS = 2'd2;
  localparam logic [1:0] ADDRESS_BAND   = 2'd3;

  localparam logic [4:0] RATIO_MIN   = 5'd12;
  localparam logic [4:0] RATIO_MAX   = 5'd16;
  localparam logic [4:0] RATIO_RESET = 5'd16;
  localparam logic [5:0] BAND_RESET  = 6'd32;

  // SEQUENCER STATES
  localparam logic [3:0] STATE_OFF     = 4'd0;
  localparam logic [3:0] STATE_IDLE    = 4'd1;
  localparam logic [3:0] STATE_POWER   = 4'd2;
  localparam logic [3:0] STATE_SETTLE  = 4'd3;
  localparam logic [3:0] STATE_TRIAL   = 4'd4;
  localparam logic [3:0] STATE_CLOSE   = 4'd5;
  localparam logic [3:0] STATE_ACQUIRE = 4'd6;
  localparam logic [3:0] STATE_LOCKED  = 4'd7;
  localparam logic [3:0] STATE_DRAIN   = 4'd8;

  // TIMING IN REFERENCE CYCLES
  localparam logic [5:0] POWER_CYCLES     = 6'd50; // bias and regulator, 1 us
  localparam logic [5:0] SETTLE_CYCLES    = 6'd4;
  localparam logic [5:0] CLOSE_CYCLES     = 6'd4;
  localparam logic [5:0] DRAIN_CYCLES     = 6'd2;
  localparam logic [6:0] GATE_CYCLES      = 7'd64;
  localparam logic [4:0] RETURN_CYCLES    = 5'd16; // count timeout after the gate closes
  localparam logic [4:0] BLANK_CYCLES     = 5'd16;
  localparam logic [2:0] OUTSIDE_CYCLES   = 3'd4;
  localparam logic [5:0] STEP_HOLD_CYCLES = 6'd32;

  // GATE COUNTS
  localparam logic [7:0] COUNT_TARGET = 8'd64;

  logic       ref_reset_n;
  logic [2:0] reference_phase;
  logic       gate_request;
  logic [7:0] divided_count;
  logic       count_toggle;
  logic       count_toggle_seen;
  logic       count_toggle_last;
  logic       watchdog;
  logic       watchdog_clear_n;
  logic       lock_clear_n;
  logic [2:0] started;
  logic       reference_lost;
  logic       lost_sync;
  logic       lost_last;
  logic       hi_seen;
  logic       lo_seen;

  logic       enable;
  logic       power_down;
  logic [4:0] ratio;
  logic       band_force;
  logic [5:0] band_forced;
  logic       loss_flag;

  logic [3:0] next_state;
  logic [5:0] timer;
  logic [2:0] search_bit;
  logic [5:0] band_in_use;

  logic [1:0] engine;
  logic [6:0] gate_timer;
  logic [4:0] return_timer;
  logic       gate_start;
  logic       result_valid;
  logic [7:0] result;

  logic [4:0] blank;
  logic [1:0] good_gates;
  logic [1:0] bad_gates;
  logic       gate_good;
  logic       gate_bad;
  logic       lock_qualified;
  logic       gates_lost;
  logic       gate_no_fit;
  logic       frequency_held;

  logic       tracking;
  logic       step_down;
  logic       outside_down;
  logic [2:0] outside;
  logic [5:0] step_hold;
  logic       last_step_down;
  logic       step_due;
  logic       step_reverse;
  logic       band_limit;
  logic       band_step;
  logic       tracker_lost;

  logic       write_ctrl;
  logic       write_ratio;
  logic       write_status;
  logic       write_band;
  logic       ratio_valid;
  logic       ratio_accepted;
  logic       command;
  logic       running;

  // RESET AND CROSSINGS
  aitra_reset_sync ref_reset (.clock(ref_on), .reset_n(rst_n), .domain_reset_n(ref_reset_n));

  always_ff @(posedge ref_on or negedge ref_reset_n) begin
    if (!ref_reset_n)
      reference_phase <= '0;
    else
      reference_phase <= {reference_phase[1:0], !reference_phase[2]};
  end

  aitra_divided divided (
    .div,
    .reset_n(rst_n),
    .gate_request,
    .reference_phase,
    .count(divided_count),
    .count_toggle,
    .watchdog
  );

  aitra_sync count_sync (.clock(ref_on), .reset_n(ref_reset_n), .level(count_toggle),
                         .synced(count_toggle_seen));
  aitra_sync hi_sync (.clock(ref_on), .reset_n(ref_reset_n), .level(hi), .synced(hi_seen));
  aitra_sync lo_sync (.clock(ref_on), .reset_n(ref_reset_n), .level(lo), .synced(lo_seen));

  // The watchdog clears lock and sets loss_of_lock with no reference edge to clock them. The clear
  // is released on the second reference edge after the watchdog lets go, like a domain reset.
  assign watchdog_clear_n = ref_reset_n && !watchdog;

  aitra_reset_sync lock_release (.clock(ref_on), .reset_n(watchdog_clear_n),
                                 .domain_reset_n(lock_clear_n));

  // The clear also holds for two edges after reset, which is no loss of the reference, so
  // reference_lost waits three.
  always_ff @(posedge ref_on or negedge ref_reset_n) begin
    if (!ref_reset_n)
      started <= '0;
    else
      started <= {started[1:0], 1'b1};
  end

  assign reference_lost = started[2] && !lock_clear_n;

  // The synchronous logic reads the held clear rather than the watchdog, so a watchdog pulse that
  // ends near a reference edge is still seen.
  aitra_sync lost_sync_flops (.clock(ref_on), .reset_n(ref_reset_n), .level(reference_lost),
                              .synced(lost_sync));

  // REGISTER WRITES
  assign write_ctrl     = reg_write && reg_addr == ADDRESS_CTRL;
  assign write_ratio    = reg_write && reg_addr == ADDRESS_RATIO;
  assign write_status   = reg_write && reg_addr == ADDRESS_STATUS;
  assign write_band     = reg_write && reg_addr == ADDRESS_BAND;
  assign ratio_valid    = reg_wdata >= {3'b0, RATIO_MIN} && reg_wdata <= {3'b0, RATIO_MAX};
  assign ratio_accepted = write_ratio && ratio_valid;

  always_ff @(posedge ref_on or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      enable      <= 1'b0;
      bypass      <= 1'b0;
      power_down  <= 1'b1;
      ratio       <= RATIO_RESET;
      bad_ratio   <= 1'b0;
      band_force  <= 1'b0;
      band_forced <= BAND_RESET;
    end else begin
      if (write_ctrl) begin
        enable     <= reg_wdata[0];
        bypass     <= reg_wdata[1];
        power_down <= reg_wdata[2];
      end

      if (ratio_accepted) begin
        ratio     <= reg_wdata[4:0];
        bad_ratio <= 1'b0;
      end else if (write_ratio) begin
        bad_ratio <= 1'b1;
      end else if (write_status && reg_wdata[3]) begin
        bad_ratio <= 1'b0;
      end

      if (write_band) begin
        band_force  <= reg_wdata[6];
        band_forced <= reg_wdata[5:0];
      end
    end
  end

  always_comb begin
    case (reg_addr)
      ADDRESS_CTRL:   reg_rdata = {5'b0, power_down, bypass, enable};
      ADDRESS_RATIO:  reg_rdata = {3'b0, ratio};
      ADDRESS_STATUS: reg_rdata = {state, bad_ratio, no_band_fits, loss_of_lock, lock};
      default:        reg_rdata = {1'b0, band_force, band};
    endcase
  end

  // COMMANDED CHANGES
  // Restart is bit 3 of a CTRL write and is never stored, so it reads back as 0.
  assign running = state != STATE_OFF && state != STATE_IDLE && state != STATE_DRAIN;
  assign command = running && (ratio_accepted || (write_ctrl && (reg_wdata[3]
                   || reg_wdata[0] != enable || reg_wdata[2] != power_down)));

  // GATE ENGINE
  localparam logic [1:0] ENGINE_IDLE = 2'd0;
  localparam logic [1:0] ENGINE_OPEN = 2'd1;
  localparam logic [1:0] ENGINE_WAIT = 2'd2;

  // A count that comes back while the reference is lost may span the gap, so it is dropped.
  assign result_valid = engine == ENGINE_WAIT && !lost_sync
                        && (count_toggle_seen != count_toggle_last || return_timer == '0);
  assign result       = count_toggle_seen != count_toggle_last ? divided_count : 8'd0;

  always_ff @(posedge ref_on or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      engine            <= ENGINE_IDLE;
      gate_request      <= 1'b0;
      gate_timer        <= '0;
      return_timer      <= '0;
      count_toggle_last <= 1'b0;
    end else begin
      count_toggle_last <= count_toggle_seen;

      if (next_state == STATE_DRAIN || lost_sync) begin
        engine       <= ENGINE_IDLE;
        gate_request <= 1'b0;
      end else begin
        case (engine)
          ENGINE_IDLE:
            if (gate_start) begin
              engine       <= ENGINE_OPEN;
              gate_request <= 1'b1;
              gate_timer   <= GATE_CYCLES - 7'd1;
            end
          ENGINE_OPEN:
            if (gate_timer == '0) begin
              engine       <= ENGINE_WAIT;
              gate_request <= 1'b0;
              return_timer <= RETURN_CYCLES - 5'd1;
            end else begin
              gate_timer <= gate_timer - 7'd1;
            end
          default:
            if (result_valid)
              engine <= ENGINE_IDLE;
            else
              return_timer <= return_timer - 5'd1;
        endcase
      end
    end
  end

  // LOCK DETECTOR
  assign gate_good      = result >= COUNT_TARGET - 8'd1 && result <= COUNT_TARGET + 8'd1;
  assign gate_bad       = !gate_good;
  assign lock_qualified = state == STATE_ACQUIRE && result_valid && gate_good && !hi_seen
                          && !lo_seen && good_gates == 2'd1;
  assign gates_lost     = (state == STATE_ACQUIRE || state == STATE_LOCKED) && result_valid
                          && gate_bad && bad_gates == 2'd1;

  // A ring that misses the reference even at an end code is caught by its count, because a
  // slipping loop drives both comparators in turn and tells the tracker nothing.
  assign gate_no_fit    = (state == STATE_ACQUIRE || state == STATE_LOCKED) && result_valid
                          && (band_in_use == 6'd0 && result < COUNT_TARGET - 8'd1
                              || band_in_use == 6'd63 && result > COUNT_TARGET + 8'd1);

  always_ff @(posedge ref_on or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      good_gates     <= '0;
      bad_gates      <= '0;
      frequency_held <= 1'b0;
    end else if (state != STATE_ACQUIRE && state != STATE_LOCKED || lost_sync) begin
      good_gates     <= '0;
      bad_gates      <= '0;
      frequency_held <= 1'b0;
    end else if (result_valid) begin
      good_gates     <= gate_good && !hi_seen && !lo_seen ? 2'd1 : 2'd0;
      bad_gates      <= gate_bad ? 2'd1 : 2'd0;
      frequency_held <= gate_good;
    end
  end

  // BLANKING
  always_ff @(posedge ref_on or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      blank     <= '0;
      lost_last <= 1'b0;
    end else begin
      lost_last <= lost_sync;
      if (next_state == STATE_ACQUIRE && state == STATE_CLOSE || lost_last && !lost_sync)
        blank <= BLANK_CYCLES;
      else if (blank != '0)
        blank <= blank - 5'd1;
    end
  end

  // TRACKER
  // The tracker waits for a gate with the count in range, so it reads drift and never a slipping loop.
  // A reverse step is refused for the whole hold, and its outside cycles are not counted,
  // so the loop's own settling after a step is never read as drift the other way.
  assign tracking     = (state == STATE_ACQUIRE || state == STATE_LOCKED) && blank == '0
                        && frequency_held && !lost_sync && !band_force;
  assign step_down    = hi_seen && !lo_seen;
  assign step_due     = tracking && outside == OUTSIDE_CYCLES;
  assign step_reverse = step_hold != '0 && step_down != last_step_down;
  assign band_limit   = outside_down ? band_in_use == 6'd0 : band_in_use == 6'd63;
  assign band_step    = step_due && step_hold == '0 && !band_limit;
  assign tracker_lost = step_due && step_hold == '0 && band_limit;

  always_ff @(posedge ref_on or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      outside        <= '0;
      outside_down   <= 1'b0;
      step_hold      <= '0;
      last_step_down <= 1'b0;
    end else if (!tracking) begin
      outside   <= '0;
      step_hold <= '0;
    end else begin
      if (step_hold != '0)
        step_hold <= step_hold - 6'd1;

      if (hi_seen == lo_seen || step_reverse) begin
        outside <= '0;
      end else if (step_down != outside_down || outside == '0) begin
        outside_down <= step_down;
        outside      <= 3'd1;
      end else if (outside != OUTSIDE_CYCLES) begin
        outside <= outside + 3'd1;
      end

      if (band_step) begin
        outside        <= '0;
        step_hold      <= STEP_HOLD_CYCLES;
        last_step_down <= outside_down;
      end
    end
  end

  // SEQUENCER
  always_comb begin
    next_state = state;
    gate_start = 1'b0;
    case (state)
      STATE_OFF:
        if (!power_down && enable)
          next_state = STATE_POWER;
        else if (!power_down)
          next_state = STATE_IDLE;
      STATE_IDLE:
        if (power_down)
          next_state = STATE_OFF;
        else if (enable)
          next_state = STATE_POWER;
      STATE_POWER:
        if (timer == '0)
          next_state = STATE_SETTLE;
      STATE_SETTLE:
        if (timer == '0 && !lost_sync) begin
          next_state = STATE_TRIAL;
          gate_start = 1'b1;
        end
      // The watchdog idles the gate engine, so a trial that it stops goes back to settle with its
      // band and bit kept and runs again once the reference is back.
      STATE_TRIAL:
        if (lost_sync)
          next_state = STATE_SETTLE;
        else if (result_valid)
          next_state = search_bit == 3'd0 ? STATE_CLOSE : STATE_SETTLE;
      STATE_CLOSE:
        if (timer == '0)
          next_state = STATE_ACQUIRE;
      STATE_ACQUIRE: begin
        gate_start = blank == '0 && !lost_sync;
        if (lock_qualified)
          next_state = STATE_LOCKED;
      end
      STATE_LOCKED: begin
        gate_start = !lost_sync;
        if (gates_lost || tracker_lost || lost_sync)
          next_state = STATE_ACQUIRE;
      end
      default:
        if (timer == '0)
          next_state = power_down ? STATE_OFF : enable ? STATE_POWER : STATE_IDLE;
    endcase

    if (command)
      next_state = STATE_DRAIN;
  end

  always_ff @(posedge ref_on or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      state       <= STATE_OFF;
      timer       <= '0;
      search_bit  <= '0;
      band_in_use <= BAND_RESET;
      n           <= RATIO_RESET;
      pd          <= 1'b1;
      preset      <= 1'b1;
      hold        <= 1'b1;
    end else begin
      state <= next_state;

      if (next_state != state) begin
        case (next_state)
          STATE_POWER:  timer <= POWER_CYCLES - 6'd1;
          STATE_SETTLE: timer <= SETTLE_CYCLES - 6'd1;
          STATE_CLOSE:  timer <= CLOSE_CYCLES - 6'd1;
          STATE_DRAIN:  timer <= DRAIN_CYCLES - 6'd1;
          default:      timer <= '0;
        endcase
      end else if (state == STATE_SETTLE && lost_sync) begin
        // The settling count starts again with the reference, so the divided domain sees the
        // stopped gate close before the next one opens.
        timer <= SETTLE_CYCLES - 6'd1;
      end else if (timer != '0) begin
        timer <= timer - 6'd1;
      end

      // Outputs keep their values through the drain, so the divider is held and the band moves
      // only after the gate has been closed for two cycles.
      if (next_state != STATE_DRAIN) begin
        pd     <= next_state == STATE_OFF;
        preset <= next_state != STATE_ACQUIRE && next_state != STATE_LOCKED;
        hold   <= next_state == STATE_OFF || next_state == STATE_IDLE || next_state == STATE_POWER
                  || next_state == STATE_CLOSE;
      end

      // n loads only while the divider is held, at least 49 cycles before the hold ends.
      if (state == STATE_OFF || state == STATE_IDLE || state == STATE_POWER)
        n <= ratio;

      // BAND SEARCH
      if (state == STATE_POWER && next_state == STATE_SETTLE) begin
        search_bit  <= 3'd5;
        band_in_use <= 6'b100000;
      end else if (state == STATE_TRIAL && result_valid) begin
        // Keep the bit when the ring runs fast, because a higher code adds capacitance.
        band_in_use <= next_search_code(band_in_use, search_bit, result > COUNT_TARGET);
        if (search_bit != 3'd0)
          search_bit <= search_bit - 3'd1;
      end else if (band_step) begin
        band_in_use <= outside_down ? band_in_use - 6'd1 : band_in_use + 6'd1;
      end
    end
  end

  function automatic logic [5:0] next_search_code(input logic [5:0] code, input logic [2:0] bit_index,
                                                  input logic keep);
    logic [5:0] updated;
    updated            = code;
    updated[bit_index] = keep;
    if (bit_index != 3'd0)
      updated[bit_index - 3'd1] = 1'b1;
    return updated;
  endfunction

  // FLAGS
  always_ff @(posedge ref_on or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      loss_flag    <= 1'b0;
      no_band_fits <= 1'b0;
    end else begin
      if (gates_lost || tracker_lost || lost_sync)
        loss_flag <= 1'b1;
      else if (write_status && reg_wdata[1])
        loss_flag <= 1'b0;

      if (tracker_lost || gate_no_fit)
        no_band_fits <= 1'b1;
      else if (state == STATE_POWER)
        no_band_fits <= 1'b0;
    end
  end

  assign loss_of_lock = loss_flag || reference_lost;

  // The clear lets go no earlier than the edge at which lost_sync rises, and the state can't
  // reach LOCKED while lost_sync is high, so lock waits for two good gates after a stop.
  always_ff @(posedge ref_on or negedge lock_clear_n) begin
    if (!lock_clear_n)
      lock <= 1'b0;
    else
      lock <= next_state == STATE_LOCKED;
  end

  assign gate_en = lock;
  assign band    = band_force ? band_forced : band_in_use;

endmodule
