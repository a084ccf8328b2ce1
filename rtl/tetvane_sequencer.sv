// Sequencer: power, preset, band search, loop close, modes and recovery after a reference loss.
`timescale 1ps/1fs

module tetvane_sequencer #(
  parameter logic [6:0] PRESET_CYCLES  = 7'd64,  // C1 charged before the first count
  parameter logic [6:0] RESTART_CYCLES = 7'd4    // the counter clears in four div2 edges
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [2:0] mode,
  input  logic [4:0] ndiv,
  input  logic [4:0] icp_code,
  input  logic       icp_override,
  input  logic [2:0] band_setting,
  input  logic       band_override,
  input  logic [7:0] fb_edges,
  input  logic       lock,
  input  logic       lost,
  input  logic       starved,
  input  logic       quiet,

  output logic       powered,        // bias enable
  output logic       regulated,      // regulator enable
  output logic       pre,
  output logic       hold_request,
  output logic       restart,
  output logic [2:0] band,
  output logic [4:0] icp,
  output logic [1:0] msel,
  output logic       cal_fail,
  output logic [1:0] source,         // both output switches
  output logic       park,
  output logic       tracking
);

`include "icp_table.svh"

  // MODES
  localparam logic [2:0] POWER_DOWN = 3'd0;
  localparam logic [2:0] START      = 3'd1;
  localparam logic [2:0] RUN        = 3'd2;
  localparam logic [2:0] HOLD       = 3'd3;
  localparam logic [2:0] BYPASS     = 3'd4;

  // SWITCH SOURCES
  localparam logic [1:0] SOURCE_OFF = 2'd0;
  localparam logic [1:0] SOURCE_TAP = 2'd1;
  localparam logic [1:0] SOURCE_REF = 2'd2;

  // TIMING IN REFERENCE CYCLES
  localparam logic [6:0] SETTLE_CYCLES  = 7'd4;
  localparam logic [6:0] COUNT_CYCLES   = 7'd32;
  localparam logic [4:0] RETURN_CYCLES  = 5'd16;

  // BAND SEARCH
  localparam logic [7:0] TARGET     = 8'd32;     // fb edges in COUNT_CYCLES on target, at every N
  localparam logic [2:0] FIRST_BAND = 3'd4;
  localparam logic [4:0] RESET_CODE = 5'd14;

  // Reach of the window from the preset, as counts. The window reaches 1.29
  // up at ff_cold and 1.79 at ss and -40 C, so a count between COUNT_FLOOR
  // and COUNT_LOW may or may not lock. Such a band is closed on trial, and
  // CAL_FAIL is set if LOCK has not come within TRIAL_CYCLES. The search and
  // the trial together end inside the 3 us that a lock may take.
  localparam logic [7:0] COUNT_FLOOR  = 8'd18;  // 32 / 18 = 1.78 up
  localparam logic [7:0] COUNT_LOW    = 8'd25;  // 32 / 25 = 1.28 up, inside every corner's reach
  localparam logic [7:0] COUNT_HIGH   = 8'd50;  // 51 / 32 = 1.59 down at worst
  localparam logic [9:0] TRIAL_CYCLES = 10'd512;

  typedef enum logic [2:0] {
    OFF,        // loop off
    QUIESCE,    // outputs switched off, waiting for both switches
    PRESET,
    SETTLE,     // band just changed
    COUNT,
    RESTART,    // counter held, released from a reference edge
    CLOSED,
    FAIL        // no band reaches the target, loop open
  } state_t;

  state_t     state;
  logic [2:0] applied;              // mode the sequencer has acted on
  logic [6:0] timer;
  logic [1:0] step;
  logic       search;
  logic       released;             // LOCK has been set since the loop closed
  logic [2:0] chosen, candidate_band, neighbour, picked_band;
  logic [7:0] window_start, count, candidate_count, picked_count;
  logic [4:0] returned;
  logic [3:0] half_n;
  logic       trial;                // band closed on trial, LOCK not yet seen
  logic [9:0] trial_timer;

  function automatic logic [7:0] distance(input logic [7:0] edges);
    distance = edges > TARGET ? edges - TARGET : TARGET - edges;
  endfunction

  // SEARCH ARITHMETIC
  logic slow, mode_changed, reset_mode;
  logic [2:0] run_band;

  assign count        = fb_edges - window_start;
  assign slow         = count < TARGET;
  assign mode_changed = mode != applied;
  assign reset_mode   = mode == POWER_DOWN || mode == START;
  assign run_band     = band_override ? band_setting : chosen;

  always_comb begin
    if (!slow)
      neighbour = band - 3'd1;
    else if (band == 3'd7)
      neighbour = band;
    else
      neighbour = band + 3'd1;

    // A tie goes to the faster band, because the window reaches further down than up.
    if (distance(count) < distance(candidate_count)
        || (distance(count) == distance(candidate_count) && count > candidate_count)) begin
      picked_band  = band;
      picked_count = count;
    end else begin
      picked_band  = candidate_band;
      picked_count = candidate_count;
    end
  end

  // STATE MACHINE
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state           <= OFF;
      applied         <= POWER_DOWN;
      timer           <= '0;
      step            <= '0;
      search          <= 1'b0;
      released        <= 1'b0;
      powered         <= 1'b0;
      regulated       <= 1'b0;
      pre             <= 1'b0;
      hold_request    <= 1'b1;
      restart         <= 1'b1;
      band            <= FIRST_BAND;
      chosen          <= FIRST_BAND;
      candidate_band  <= FIRST_BAND;
      candidate_count <= '0;
      window_start    <= '0;
      icp             <= RESET_CODE;
      cal_fail        <= 1'b0;
      returned        <= '0;
      trial           <= 1'b0;
      trial_timer     <= '0;
    end else begin
      if (timer != 7'h7f)
        timer <= timer + 7'd1;

      // The regulator follows VC, so it is enabled only once the preset has
      // brought VC near its level, halfway through the preset. Enabled with
      // the preset, VREG rose with VC, the ring's kick was weak and at ss_hot
      // the ring took up to 24 ns from the enable to start.
      if (state == PRESET && timer >= PRESET_CYCLES >> 1)
        regulated <= 1'b1;

      case (state)
        OFF:
          if (mode_changed) begin
            applied <= mode;
            if (reset_mode) begin
              state <= QUIESCE;
            end else if (mode == RUN) begin
              state    <= PRESET;
              timer    <= '0;
              search   <= 1'b0;
              band     <= run_band;
              powered  <= 1'b1;
              pre      <= 1'b1;
            end
          end

        // Mode writes wait until the outputs are off.
        QUIESCE:
          if (quiet) begin
            trial <= 1'b0;
            if (applied == POWER_DOWN) begin
              state        <= OFF;
              powered      <= 1'b0;
              regulated    <= 1'b0;
              pre          <= 1'b0;
              hold_request <= 1'b1;
              restart      <= 1'b1;
              released     <= 1'b0;
              cal_fail     <= 1'b0;
            end else begin
              state        <= PRESET;
              timer        <= '0;
              search       <= !band_override;
              band         <= band_override ? band_setting : FIRST_BAND;
              powered      <= 1'b1;
              pre          <= 1'b1;
              hold_request <= 1'b1;
              restart      <= 1'b1;
              released     <= 1'b0;
              cal_fail     <= 1'b0;
            end
          end

        PRESET, SETTLE, COUNT, RESTART:
          if (mode_changed && reset_mode) begin
            applied      <= mode;
            state        <= QUIESCE;
            hold_request <= 1'b1;
          end else begin
            applied <= mode;
            case (state)
              PRESET:
                if (timer == PRESET_CYCLES - 7'd1) begin
                  timer <= '0;
                  if (search) begin
                    state   <= SETTLE;
                    step    <= '0;
                    restart <= 1'b0;
                  end else begin
                    state <= RESTART;
                    icp   <= icp_override ? icp_code : icp_table(ndiv, band);
                  end
                end

              // A lost reference spoils the count, so the search begins again.
              SETTLE:
                if (lost) begin
                  state   <= PRESET;
                  timer   <= '0;
                  band    <= FIRST_BAND;
                  restart <= 1'b1;
                end else if (timer == SETTLE_CYCLES - 1) begin
                  state        <= COUNT;
                  timer        <= '0;
                  window_start <= fb_edges;
                end

              COUNT:
                if (lost) begin
                  state   <= PRESET;
                  timer   <= '0;
                  band    <= FIRST_BAND;
                  restart <= 1'b1;
                end else if (timer == COUNT_CYCLES - 7'd1) begin
                  timer <= '0;
                  step  <= step + 2'd1;
                  case (step)
                    2'd0: begin
                      state <= SETTLE;
                      band  <= slow ? band + 3'd2 : band - 3'd2;
                    end
                    2'd1: begin
                      state <= SETTLE;
                      band  <= slow ? band + 3'd1 : band - 3'd1;
                    end
                    2'd2: begin
                      state           <= SETTLE;
                      candidate_band  <= band;
                      candidate_count <= count;
                      band            <= neighbour;
                    end
                    default: begin
                      band   <= picked_band;
                      chosen <= picked_band;
                      if (picked_count < COUNT_FLOOR || picked_count > COUNT_HIGH) begin
                        state    <= FAIL;
                        cal_fail <= 1'b1;
                        restart  <= 1'b1;
                      end else begin
                        state       <= RESTART;
                        icp         <= icp_override ? icp_code : icp_table(ndiv, picked_band);
                        restart     <= 1'b1;
                        trial       <= picked_count < COUNT_LOW;
                        trial_timer <= '0;
                      end
                    end
                  endcase
                end

              default:  // RESTART
                if (timer == RESTART_CYCLES - 7'd1) begin
                  state        <= CLOSED;
                  restart      <= 1'b0;
                  pre          <= 1'b0;
                  hold_request <= mode == HOLD;
                  returned     <= '0;
                end
            endcase
          end

        CLOSED: begin
          if (lock)
            released <= 1'b1;

          // TRIAL
          // The timer stops in hold and while the reference is missing,
          // because the loop cannot move towards lock then.
          if (lock)
            trial <= 1'b0;
          else if (trial && !hold_request && !lost)
            trial_timer <= trial_timer + 10'd1;

          if (!lost || starved)
            returned <= '0;
          else
            returned <= returned + 5'd1;

          if (mode_changed) begin
            applied <= mode;
            if (reset_mode) begin
              state        <= QUIESCE;
              hold_request <= 1'b1;
            end else if (mode == HOLD) begin
              hold_request <= 1'b1;
            end else if (mode == RUN && hold_request) begin
              state   <= RESTART;
              timer   <= '0;
              restart <= 1'b1;
              icp     <= icp_override ? icp_code : icp_table(ndiv, band);
            end
          end else if (returned == RETURN_CYCLES - 5'd1) begin
            state   <= RESTART;
            timer   <= '0;
            restart <= 1'b1;
          end else if (trial && !lock && trial_timer == TRIAL_CYCLES - 10'd1) begin
            state        <= FAIL;
            cal_fail     <= 1'b1;
            trial        <= 1'b0;
            pre          <= 1'b1;
            hold_request <= 1'b1;
            restart      <= 1'b1;
          end
        end

        default:  // FAIL
          if (mode_changed) begin
            applied <= mode;
            if (reset_mode) begin
              state <= QUIESCE;
            end else if (mode == RUN) begin
              state  <= PRESET;
              timer  <= '0;
              search <= 1'b0;
              band   <= run_band;
            end
          end
      endcase
    end

  // OUTPUTS
  assign half_n   = ndiv[4:1] - 4'd5;
  assign msel     = half_n[1:0];
  assign park     = state == OFF && applied == POWER_DOWN;
  assign tracking = state == CLOSED;

  always_comb
    if (applied == BYPASS)
      source = SOURCE_REF;
    else if (state == CLOSED && released)
      source = SOURCE_TAP;
    else
      source = SOURCE_OFF;

endmodule
