// ------------------------------------------------------------------------------------------------------------
// ctrl.sv  Start-up, band search, lock detector and registers
// ------------------------------------------------------------------------------------------------------------
module ctrl #(
  parameter int BIAS_CYCLES      = 32,
  parameter int SETTLE_CYCLES    = 16,
  parameter int END_CYCLES       = 32,
  parameter int WINDOW_CYCLES    = 64,
  parameter int TARGET_COUNT     = 64,
  parameter int LOCK_WINDOWS     = 8,
  parameter int LOCK_TIMEOUT     = 1200,    // 4 us of REF
  parameter int PARK_CYCLES      = 4,
  // With VP free over the pump's range the integral path still trails when a 96-cycle GEAR ends at ss, and the
  // model's relock reads 403 ns there. At ss the error then decays with GEAR's slow pole (about 110 ns), so a
  // 128-cycle GEAR ends before it is within 10 ps when the two ratios' VI lie a band step apart, and the
  // relock read 503 ns. 192 cycles keeps GEAR on until the error is inside 10 ps (343 ns at worst in the model).
  parameter int GEAR_CYCLES      = 192,
  // 400 ns of REF, the relock time of the specification
  parameter int RELOCK_CYCLES    = 120
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fb,

  input  logic [2:0] reg_addr,
  // verilator lint_off UNUSEDSIGNAL
  input  logic [7:0] reg_wdata,
  // verilator lint_on UNUSEDSIGNAL
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic [3:0] band,
  output logic       mod,
  output logic       ccm,
  output logic [1:0] hold,
  output logic       gear,
  output logic       pd,
  output logic       settle,
  output logic       lock,
  output logic       cal_fail
);

  // ==========================================================================================================
  // Register map
  // ==========================================================================================================
  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_BAND_OVR = 3'd1;
  localparam logic [2:0] ADDR_CODE7    = 3'd2;
  localparam logic [2:0] ADDR_CODE8    = 3'd3;
  localparam logic [2:0] ADDR_STATUS   = 3'd4;
  localparam logic [2:0] ADDR_COUNT    = 3'd5;

  localparam logic [1:0] HOLD_CLOSED = 2'b00;
  localparam logic [1:0] HOLD_PARK   = 2'b01;
  localparam logic [1:0] HOLD_LOW    = 2'b10;
  localparam logic [1:0] HOLD_HIGH   = 2'b11;

  localparam logic [7:0] TARGET = 8'(TARGET_COUNT);

  typedef enum logic [2:0] {
    ST_OFF,
    ST_BIAS,
    ST_PARK,
    ST_SETTLE,
    ST_COUNT,
    ST_RESULT,
    ST_TRACK,
    ST_HALT
  } state_t;

  typedef enum logic [1:0] {
    STEP_TRIAL,
    STEP_FIFTH,
    STEP_END
  } step_t;

  // ==========================================================================================================
  // Registers
  // ==========================================================================================================
  logic       ctrl_en;
  logic       ctrl_ratio8;
  logic       ctrl_ccm;
  logic       ctrl_override;
  logic       ctrl_auto_recal;
  logic [3:0] band_ovr;
  logic [3:0] code7;
  logic [3:0] code8;
  logic       code7_valid;
  logic       code8_valid;
  logic       cal_done;
  logic       lol;
  logic [7:0] last_count;

  logic       cal_request;
  logic       store;
  logic       lol_event;
  logic       ratio_in_use;
  logic [3:0] code;

  wire write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
  wire write_status = reg_we && reg_addr == ADDR_STATUS;

  assign cal_request = write_ctrl && reg_wdata[3];

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      ctrl_en         <= 1'b1;
      ctrl_ratio8     <= 1'b1;
      ctrl_ccm        <= 1'b1;
      ctrl_override   <= 1'b0;
      ctrl_auto_recal <= 1'b0;
      band_ovr        <= 4'd0;
      code7           <= 4'd0;
      code8           <= 4'd0;
      code7_valid     <= 1'b0;
      code8_valid     <= 1'b0;
      lol             <= 1'b0;
    end else begin
      if (write_ctrl) begin
        ctrl_en         <= reg_wdata[0];
        ctrl_ratio8     <= reg_wdata[1];
        ctrl_ccm        <= reg_wdata[2];
        ctrl_override   <= reg_wdata[4];
        ctrl_auto_recal <= reg_wdata[5];
      end
      if (reg_we && reg_addr == ADDR_BAND_OVR) band_ovr <= reg_wdata[3:0];

      // stored codes, from software or from a search
      if (reg_we && reg_addr == ADDR_CODE7) {code7_valid, code7} <= {reg_wdata[7], reg_wdata[3:0]};
      else if (store && !ratio_in_use)      {code7_valid, code7} <= {1'b1, code};
      if (reg_we && reg_addr == ADDR_CODE8) {code8_valid, code8} <= {reg_wdata[7], reg_wdata[3:0]};
      else if (store && ratio_in_use)       {code8_valid, code8} <= {1'b1, code};

      // sticky loss of lock, cleared by writing 1
      if (lol_event)                         lol <= 1'b1;
      else if (write_status && reg_wdata[3]) lol <= 1'b0;
    end

  always_comb
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {2'b00, ctrl_auto_recal, ctrl_override, 1'b0, ctrl_ccm, ctrl_ratio8, ctrl_en};
      ADDR_BAND_OVR: reg_rdata = {4'h0, band_ovr};
      ADDR_CODE7:    reg_rdata = {code7_valid, 3'b000, code7};
      ADDR_CODE8:    reg_rdata = {code8_valid, 3'b000, code8};
      ADDR_STATUS:   reg_rdata = {band, lol, cal_fail, cal_done, lock};
      ADDR_COUNT:    reg_rdata = last_count;
      default:       reg_rdata = 8'h00;
    endcase

  // ==========================================================================================================
  // Edge meter
  // ==========================================================================================================
  logic       boundary;
  logic       meter_busy;
  logic       meter_done;
  logic       meter_good;
  logic [7:0] meter_count;
  logic       meter_slip;

  edge_meter #(.WIDTH(8)) meter (
    .clk_ref,
    .rst_n,
    .fb,
    .boundary,
    .busy  (meter_busy),
    .done  (meter_done),
    .good  (meter_good),
    .count (meter_count),
    .slip  (meter_slip)
  );

  // A missing count means the ring gave no usable edges, so it reads as zero (too slow)
  wire [7:0] measured = meter_good ? meter_count : 8'd0;
  wire       too_fast = measured > TARGET;

  // ==========================================================================================================
  // Search decisions
  // ==========================================================================================================
  state_t     state;
  step_t      step;
  logic [1:0] bit_index;
  logic [7:0] count_at_code;
  logic [7:0] count_above;

  logic       decide_next;
  logic       decide_fifth;
  logic       decide_end;
  logic       decide_fail;
  logic       decide_close;
  logic [3:0] decide_code;

  function automatic logic [3:0] nearer(input logic [3:0] lower, input logic [7:0] at_lower,
                                        input logic [7:0] at_upper);
    return (at_upper - TARGET < TARGET - at_lower) ? lower + 4'd1 : lower;
  endfunction

  // The four trials leave the counts of the final code and of its upper neighbour, because each code was
  // counted at the trial of its lowest set bit and its neighbour at the trial of its lowest clear bit. Band 0
  // is the exception and gets the fifth count. At either end a count with VI at the far end of its range
  // comes before any flag.
  always_comb begin
    decide_next  = 1'b0;
    decide_fifth = 1'b0;
    decide_end   = 1'b0;
    decide_fail  = 1'b0;
    decide_close = 1'b0;
    decide_code  = code;
    if (state == ST_RESULT && meter_done)
      case (step)
        STEP_TRIAL: begin
          decide_code[bit_index] = !too_fast;
          if (bit_index != 0) begin
            decide_next                   = 1'b1;
            decide_code[bit_index - 2'd1] = 1'b1;
          end else if (decide_code == 4'd0) begin
            decide_fifth = 1'b1;
          end else if (decide_code == 4'd15) begin
            decide_end   = measured < TARGET;
            decide_close = !decide_end;
          end else begin
            decide_close = 1'b1;
            decide_code  = nearer(decide_code, too_fast ? count_at_code : measured,
                                  too_fast ? measured : count_above);
          end
        end
        STEP_FIFTH: begin
          decide_end   = too_fast;
          decide_close = !too_fast;
          if (!too_fast) decide_code = nearer(4'd0, measured, count_above);
        end
        default: begin
          decide_fail  = code == 4'd0 ? too_fast : measured < TARGET;
          decide_close = !decide_fail;
        end
      endcase
  end

  // ==========================================================================================================
  // Sequencer
  // ==========================================================================================================
  logic        force_search;
  logic        from_switch;
  logic        discard;
  logic        window_masked;
  logic        closing_masked;
  logic        window_slipped;
  logic        closing_slipped;
  logic        lock_timing;
  logic [3:0]  lock_run;
  logic [5:0]  window_timer;
  logic [6:0]  step_timer;
  logic [7:0]  gear_timer;
  logic [7:0]  mask_timer;
  logic [10:0] lock_timer;

  wire [3:0] stored       = ratio_in_use ? code8 : code7;
  wire       stored_valid = ratio_in_use ? code8_valid : code7_valid;
  wire       ratio_change = ctrl_ratio8 != ratio_in_use;
  wire       mask_active  = mask_timer != 0;
  wire       exact        = meter_good && meter_count == TARGET && !closing_slipped;
  wire       parked_ready = (state == ST_BIAS || state == ST_PARK) && step_timer == 0 && !meter_busy;
  wire       use_stored   = ctrl_override || (!force_search && stored_valid);
  wire       restart      = state != ST_OFF && state != ST_BIAS && (ratio_change || cal_request);
  wire       next_valid   = ctrl_ratio8 ? code8_valid : code7_valid;
  wire [3:0] next_code    = ctrl_ratio8 ? code8 : code7;
  wire       switch_track = state == ST_TRACK && ratio_change && !cal_request &&
                            (ctrl_override || (!force_search && next_valid));
  wire       window_end   = state == ST_TRACK && window_timer == 0;
  wire       lost         = state == ST_TRACK && meter_done && !discard && !exact && !closing_masked && lock;
  wire       enter_track  = ctrl_en && !restart && ((parked_ready && use_stored) || decide_close);

  logic [1:0] hold_next;

  always_comb
    case (state)
      ST_TRACK:                       hold_next = HOLD_CLOSED;
      ST_SETTLE, ST_COUNT, ST_RESULT:
        hold_next = step != STEP_END ? HOLD_PARK : code == 4'd0 ? HOLD_LOW : HOLD_HIGH;
      default:                        hold_next = HOLD_PARK;
    endcase

  // The analog control levels come straight from flops so that no decode glitch reaches the pumps or the ring
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      band <= 4'd0;
      mod  <= 1'b1;
      hold <= HOLD_PARK;
      pd   <= 1'b1;
      gear <= 1'b0;
    end else begin
      band <= ctrl_override ? band_ovr : code;
      mod  <= ratio_in_use;
      hold <= hold_next;
      pd   <= state == ST_OFF;
      gear <= gear_timer != 0;
    end

  // The bias filter's bypass opens on the same edge that ends the bias wait, BIAS_CYCLES after pd falls
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) settle <= 1'b1;
    else        settle <= state == ST_OFF || (state == ST_BIAS && step_timer != 0);

  assign ccm = ctrl_ccm;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state           <= ST_OFF;
      step            <= STEP_TRIAL;
      bit_index       <= 2'd0;
      code            <= 4'd0;
      count_at_code   <= 8'd0;
      count_above     <= 8'd0;
      ratio_in_use    <= 1'b1;
      force_search    <= 1'b0;
      from_switch     <= 1'b0;
      lock            <= 1'b0;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
      lock_run        <= 4'd0;
      discard         <= 1'b0;
      window_masked   <= 1'b0;
      closing_masked  <= 1'b0;
      window_slipped  <= 1'b0;
      closing_slipped <= 1'b0;
      lock_timing     <= 1'b0;
      window_timer    <= '0;
      step_timer      <= '0;
      gear_timer      <= '0;
      mask_timer      <= '0;
      lock_timer      <= '0;
      last_count      <= 8'd0;
      boundary        <= 1'b0;
      store           <= 1'b0;
      lol_event       <= 1'b0;
    end else begin
      boundary  <= 1'b0;
      store     <= 1'b0;
      lol_event <= lost;
      if (step_timer != 0) step_timer <= step_timer - 1'b1;
      if (gear_timer != 0) gear_timer <= gear_timer - 1'b1;
      if (mask_timer != 0) mask_timer <= mask_timer - 1'b1;
      if (cal_request)     force_search <= 1'b1;

      // power-up sequence
      if (!ctrl_en) begin
        state        <= ST_OFF;
        lock         <= 1'b0;
        gear_timer   <= '0;
        mask_timer   <= '0;
        ratio_in_use <= ctrl_ratio8;
      end else if (state == ST_OFF) begin
        state        <= ST_BIAS;
        step_timer   <= 7'(BIAS_CYCLES);
        ratio_in_use <= ctrl_ratio8;
        from_switch  <= 1'b0;

      // other ratio switches and calibration requests, with a short park at VMID
      end else if (restart && !switch_track) begin
        state        <= ST_PARK;
        step_timer   <= 7'(PARK_CYCLES);
        ratio_in_use <= ctrl_ratio8;
        gear_timer   <= '0;
        from_switch  <= ratio_change && !cal_request;
        if (ratio_change && !cal_request) mask_timer <= 8'(RELOCK_CYCLES);
        else                              lock       <= 1'b0;
        if (cal_request)                  cal_done   <= 1'b0;

      // search start
      end else if (parked_ready && !use_stored) begin
        state        <= ST_SETTLE;
        step         <= STEP_TRIAL;
        step_timer   <= 7'(SETTLE_CYCLES);
        bit_index    <= 2'd3;
        code         <= 4'b1000;
        force_search <= 1'b0;
        from_switch  <= 1'b0;
        cal_done     <= 1'b0;
        cal_fail     <= 1'b0;
        lock         <= 1'b0;
        mask_timer   <= '0;

      // settle, then count one window
      end else if (state == ST_SETTLE) begin
        if (ctrl_override) begin
          state      <= ST_PARK;
          step_timer <= '0;
        end else if (step_timer == 0) begin
          state      <= ST_COUNT;
          boundary   <= 1'b1;
          step_timer <= 7'(WINDOW_CYCLES - 1);
        end
      end else if (state == ST_COUNT) begin
        if (step_timer == 0) begin
          state    <= ST_RESULT;
          boundary <= 1'b1;
        end
      end else if (state == ST_RESULT && meter_done) begin
        last_count <= measured;
        if (too_fast) count_above   <= measured;
        else          count_at_code <= measured;
        if (decide_next || decide_fifth || decide_end) begin
          state      <= ST_SETTLE;
          step_timer <= 7'(decide_end ? END_CYCLES : SETTLE_CYCLES);
          code       <= decide_code;
          bit_index  <= bit_index - 2'd1;
          if (decide_fifth) step <= STEP_FIFTH;
          if (decide_end)   step <= STEP_END;
        end
        if (decide_fail) begin
          state    <= ST_HALT;
          cal_fail <= 1'b1;
          cal_done <= 1'b1;
        end

      // closed loop and lock detector
      end else if (state == ST_TRACK) begin
        window_masked  <= window_masked || mask_active;
        window_slipped <= window_slipped || meter_slip;
        if (window_end) begin
          boundary        <= 1'b1;
          window_timer    <= 6'(WINDOW_CYCLES - 1);
          closing_masked  <= window_masked || mask_active;
          closing_slipped <= window_slipped || meter_slip;
          window_masked   <= mask_active;
          window_slipped  <= 1'b0;
        end else begin
          window_timer <= window_timer - 1'b1;
        end

        if (lock_timing) begin
          if (lock_timer == 11'(LOCK_TIMEOUT - 1)) begin
            cal_fail    <= 1'b1;
            lock_timing <= 1'b0;
          end
          lock_timer <= lock_timer + 1'b1;
        end

        if (meter_done && discard) begin
          discard <= 1'b0;
        end else if (meter_done) begin
          last_count <= measured;
          if (exact) begin
            if (lock_run != 4'(LOCK_WINDOWS)) lock_run <= lock_run + 1'b1;
            if (lock_run == 4'(LOCK_WINDOWS - 1)) begin
              lock        <= 1'b1;
              lock_timing <= 1'b0;
            end
          end else begin
            if (!lock || !closing_masked) lock_run <= 4'd0;
            if (!closing_masked)          lock     <= 1'b0;
          end
        end

        // loss of lock parks VI and searches again when auto-recalibration is on
        if (lost && ctrl_auto_recal) begin
          state        <= ST_PARK;
          step_timer   <= 7'(PARK_CYCLES);
          force_search <= 1'b1;

        // ratio switch onto a stored code
        // The loop stays closed and the windows run on. A park here would let the phase run while the ring
        // sits off the new target, and the loop would then have to pull in the larger error.
        end else if (switch_track) begin
          ratio_in_use <= ctrl_ratio8;
          code         <= ctrl_override ? code : next_code;
          gear_timer   <= 8'(GEAR_CYCLES);
          mask_timer   <= 8'(RELOCK_CYCLES);
          if (!lock) begin
            lock_run    <= 4'd0;
            lock_timing <= 1'b1;
            lock_timer  <= '0;
            cal_fail    <= 1'b0;
          end
        end
      end

      // loop closing, from a stored or override code or at the end of a search
      if (enter_track) begin
        state          <= ST_TRACK;
        code           <= ctrl_override ? code : parked_ready ? stored : decide_code;
        store          <= decide_close && !ctrl_override;
        cal_done       <= 1'b1;
        boundary       <= 1'b1;
        window_timer   <= 6'(WINDOW_CYCLES - 1);
        discard        <= 1'b1;
        window_masked  <= mask_active;
        closing_masked <= 1'b1;
        window_slipped <= 1'b0;
        from_switch    <= 1'b0;
        if (parked_ready && from_switch) gear_timer <= 8'(GEAR_CYCLES);
        if (!lock) begin
          lock_run    <= 4'd0;
          lock_timing <= 1'b1;
          lock_timer  <= '0;
          cal_fail    <= 1'b0;
        end
      end
    end

endmodule
