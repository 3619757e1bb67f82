`timescale 1ns / 1ps

module jelra_logic #(
    parameter int BIAS_CYCLES = 160,
    parameter int START_CYCLES = 640,
    parameter int SETTLE_CYCLES = 32,
    parameter int TIMEOUT_CYCLES = 640,
    parameter int LOCK_CYCLES = 64
) (
    input  logic       refo,
    input  logic       fbclk,
    input  logic       wide,
    input  logic       rst_n,
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic       en,
    output logic       hold,
    output logic [3:0] band,
    output logic [3:0] p,
    output logic [2:0] trim,
    output logic       lock,
    output logic       error,
    output logic       busy,
    output logic [7:0] rdata
);

  // lock and loss rules (LOCK_CYCLES, the quiet cycles that declare lock, is a parameter above)
  localparam int LOSS_CYCLES = 160;
  localparam int SLIP_COUNTS = 2;

  // count windows, in reference cycles; a count of the window length means f = N fref
  localparam int COARSE_WINDOW = 128;
  localparam int FINE_WINDOW = 256;
  localparam int MONITOR_WINDOW = 128;

  // a search that ends on the top or bottom band with the count this far beyond the target
  // cannot be pulled in by the loop, so it is an error at once
  localparam int EDGE_COUNTS = 4;

  localparam int COUNT_BITS = 11;

  typedef enum logic [2:0] {
    IDLE,
    BIAS,
    START,
    SEARCH,
    RETRY,
    TRACK,
    LOCKED,
    FAULT
  } state_t;

  // reset release
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge refo or negedge rst_n)
    if (!rst_n) release_sync <= '0;
    else release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // feedback edge counter
  // The carry into the high bits is registered one edge ahead, so that each part of the increment fits the 2.9 ns
  // period at slow. fb_gray codes the current count, one edge behind it, and leaves reset at the code of the count
  // before zero, so that exactly one bit changes at every edge from the first.
  localparam int LOW_BITS = 6;

  logic [LOW_BITS-1:0] fb_low;
  logic [COUNT_BITS-LOW_BITS-1:0] fb_high;
  logic fb_carry;
  logic [COUNT_BITS-1:0] fb_binary, fb_gray;

  assign fb_binary = {fb_high, fb_low};

  always_ff @(posedge fbclk or negedge rst_n)
    if (!rst_n) begin
      fb_low   <= '0;
      fb_high  <= '0;
      fb_carry <= 1'b0;
      fb_gray  <= {1'b1, (COUNT_BITS - 1)'(0)};
    end else begin
      fb_low   <= fb_low + 1'b1;
      fb_carry <= fb_low == LOW_BITS'(2 ** LOW_BITS - 2);
      fb_high  <= fb_high + fb_carry;
      fb_gray  <= fb_binary ^ (fb_binary >> 1);
    end

  // crossing into refo
  // The feedback edge, and with it the gray count, moves a few hundred ps after the rising edge of refo in lock, so
  // both stages sample on the falling edge, half a period away from it. A plain register then moves the count to the
  // rising edge, and the decode has a cycle of its own.
  logic [COUNT_BITS-1:0] gray_meta, gray_sync, gray_held;

  always_ff @(negedge refo or negedge reset_n)
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end

  // gray decode, prefix xor from the top bit
  localparam int DECODE_LEVELS = $clog2(COUNT_BITS);

  logic [COUNT_BITS-1:0] decode[DECODE_LEVELS+1];
  logic [COUNT_BITS-1:0] fb_count;

  assign decode[0] = gray_held;

  for (genvar level = 0; level < DECODE_LEVELS; level++) begin : gray_decode
    assign decode[level+1] = decode[level] ^ (decode[level] >> (1 << level));
  end

  always_ff @(posedge refo or negedge reset_n)
    if (!reset_n) begin
      gray_held <= '0;
      fb_count  <= '0;
    end else begin
      gray_held <= gray_sync;
      fb_count  <= decode[DECODE_LEVELS];
    end

  // wide changes on the falling edge of refo, so it is taken on the rising edge
  logic [1:0] wide_sync;

  always_ff @(posedge refo or negedge reset_n)
    if (!reset_n) wide_sync <= '0;
    else wide_sync <= {wide_sync[0], wide};

  logic wide_seen;
  assign wide_seen = wide_sync[1];

  // registers
  logic [3:0] p_reg;
  logic       override_reg, start_reg;
  logic [3:0] band_force;
  logic [2:0] trim_reg;
  logic       stop_written, p_written;

  always_ff @(posedge refo or negedge reset_n)
    if (!reset_n) begin
      p_reg        <= 4'b1110;
      override_reg <= 1'b0;
      start_reg    <= 1'b1;
      band_force   <= 4'd8;
      trim_reg     <= 3'd4;
    end else if (we) begin
      case (addr)
        2'd0: begin
          p_reg        <= wdata[3:0];
          override_reg <= wdata[4];
          start_reg    <= wdata[5];
        end
        2'd1: band_force <= wdata[3:0];
        2'd2: trim_reg <= wdata[2:0];
        default: ;
      endcase
    end

  // The sequencer takes a ctrl write one cycle after the register, to keep the port's input delay off its next state.
  always_ff @(posedge refo or negedge reset_n)
    if (!reset_n) begin
      stop_written <= 1'b0;
      p_written    <= 1'b0;
    end else begin
      stop_written <= we && addr == 2'd0 && !wdata[5];
      p_written    <= we && addr == 2'd0 && wdata[3:0] != p_reg;
    end

  // sequencer
  state_t state;
  logic [9:0] timer;
  logic [3:0] code;

  logic [3:0] sar;
  logic [1:0] sar_bit;
  logic       fine, counting;
  logic [1:0] fine_step;
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] best_distance;
  logic [3:0] best_code;
  logic       best_below, best_above;

  logic       retried;
  logic [COUNT_BITS-1:0] track_start;
  logic [6:0] quiet;
  logic [7:0] wide_run;
  logic [6:0] monitor_timer;
  logic [COUNT_BITS-1:0] monitor_start, monitor_edges;
  logic       monitor_ended, monitor_slip;

  // The edge count, its distance and the comparison with the best are registered in turn, so the sequencer acts on
  // a search window three cycles after its last count. The time-out counts all but its last two cycles.
  localparam int RESULT_CYCLES = 3;
  localparam int TRACK_SPAN = TIMEOUT_CYCLES - 2;

  logic [9:0] window_last;
  logic       window_end, window_done;

  assign window_last = fine ? 10'(FINE_WINDOW - 1) : 10'(COARSE_WINDOW - 1);
  assign window_end  = counting && timer == window_last;
  assign window_done = counting && timer == window_last + 10'(RESULT_CYCLES);

  // window arithmetic
  logic [COUNT_BITS-1:0] window_edges, fine_distance, track_edges;
  logic coarse_high, fine_better, window_below, window_above;
  logic track_fast, track_slow;

  always_ff @(posedge refo or negedge reset_n)
    if (!reset_n) begin
      window_edges  <= '0;
      coarse_high   <= 1'b0;
      fine_distance <= '0;
      window_below  <= 1'b0;
      window_above  <= 1'b0;
      fine_better   <= 1'b0;
      track_edges   <= '0;
      track_fast    <= 1'b0;
      track_slow    <= 1'b0;
    end else begin
      if (window_end) window_edges <= fb_count - window_start;

      coarse_high   <= window_edges >= COUNT_BITS'(COARSE_WINDOW);
      fine_distance <= window_edges >= COUNT_BITS'(FINE_WINDOW) ? window_edges - COUNT_BITS'(FINE_WINDOW)
                                                                : COUNT_BITS'(FINE_WINDOW) - window_edges;
      window_below  <= window_edges < COUNT_BITS'(FINE_WINDOW - EDGE_COUNTS);
      window_above  <= window_edges > COUNT_BITS'(FINE_WINDOW + EDGE_COUNTS);

      // the chosen code is counted first, so that it wins a tie
      fine_better <= fine_step == 2'd0 || fine_distance < best_distance;

      track_edges <= fb_count - track_start;
      track_fast  <= track_edges > COUNT_BITS'(TRACK_SPAN);
      track_slow  <= track_edges < COUNT_BITS'(TRACK_SPAN);
    end

  // a search starts on the top bit, or on the forced code, so the band never glitches under override
  logic [3:0] first_code;
  assign first_code = override_reg ? band_force : 4'd8;

  logic [3:0] coarse_next, chosen_code;
  logic       beyond_top, beyond_bottom;

  assign coarse_next   = coarse_high ? code : sar;
  assign chosen_code   = fine_better ? code : best_code;
  assign beyond_top    = chosen_code == 4'd0 && (fine_better ? window_below : best_below);
  assign beyond_bottom = chosen_code == 4'd15 && (fine_better ? window_above : best_above);

  always_ff @(posedge refo or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      timer         <= '0;
      code          <= 4'd8;
      sar           <= '0;
      sar_bit       <= 2'd3;
      fine          <= 1'b0;
      counting      <= 1'b0;
      fine_step     <= '0;
      window_start  <= '0;
      best_distance <= '0;
      best_code     <= '0;
      best_below    <= 1'b0;
      best_above    <= 1'b0;
      retried       <= 1'b0;
      track_start   <= '0;
      quiet         <= '0;
      wide_run      <= '0;
      monitor_timer <= '0;
      monitor_start <= '0;
      monitor_edges <= '0;
      monitor_ended <= 1'b0;
      monitor_slip  <= 1'b0;
    end else begin
      timer <= timer + 1'b1;

      // wide filters
      quiet    <= state != TRACK || wide_seen ? '0 : (quiet == 7'(LOCK_CYCLES) ? quiet : quiet + 1'b1);
      wide_run <= !wide_seen ? '0 : (wide_run == 8'hff ? wide_run : wide_run + 1'b1);

      // slip monitor
      monitor_timer <= monitor_timer + 1'b1;
      monitor_ended <= monitor_timer == 7'(MONITOR_WINDOW - 1);
      if (monitor_timer == 7'(MONITOR_WINDOW - 1)) begin
        monitor_start <= fb_count;
        monitor_edges <= fb_count - monitor_start;
      end
      monitor_slip <= monitor_ended && (monitor_edges >= COUNT_BITS'(MONITOR_WINDOW + SLIP_COUNTS) ||
                                        monitor_edges <= COUNT_BITS'(MONITOR_WINDOW - SLIP_COUNTS));

      if (stop_written) begin
        state <= IDLE;
      end else if (p_written && state != IDLE && state != BIAS && state != START) begin
        state <= SEARCH;
        timer <= '0;
        sar <= '0;
        sar_bit <= 2'd3;
        fine <= 1'b0;
        counting <= 1'b0;
        code <= first_code;
        retried <= 1'b0;
      end else begin
        case (state)
          IDLE:
          if (start_reg) begin
            state <= BIAS;
            timer <= '0;
            code  <= first_code;
          end

          BIAS:
          if (timer == 10'(BIAS_CYCLES - 1)) begin
            state <= START;
            timer <= '0;
          end

          START:
          if (timer == 10'(START_CYCLES - 1)) begin
            state    <= SEARCH;
            timer    <= '0;
            sar      <= '0;
            sar_bit  <= 2'd3;
            fine     <= 1'b0;
            counting <= 1'b0;
            code     <= first_code;
            retried  <= 1'b0;
          end

          SEARCH:
          if (override_reg) begin
            code          <= band_force;
            state         <= TRACK;
            timer         <= '0;
            track_start   <= fb_count;
            monitor_timer <= '0;
            monitor_start <= fb_count;
          end else if (!counting) begin
            // band settle before each window
            if (timer == 10'(SETTLE_CYCLES - 1)) begin
              counting     <= 1'b1;
              timer        <= '0;
              window_start <= fb_count;
            end
          end else if (window_done) begin
            counting <= 1'b0;
            timer    <= '0;
            if (!fine) begin
              // coarse: keep a bit while the band is at or above the target
              sar <= coarse_next;
              if (sar_bit == 2'd0) begin
                fine      <= 1'b1;
                fine_step <= 2'd0;
                code      <= coarse_next;
              end else begin
                sar_bit <= sar_bit - 1'b1;
                code    <= coarse_next | (4'd1 << (sar_bit - 1'b1));
              end
            end else begin
              // fine: keep the code nearest the target
              if (fine_better) begin
                best_distance <= fine_distance;
                best_code     <= code;
                best_below    <= window_below;
                best_above    <= window_above;
              end

              if (fine_step == 2'd0 && sar != 4'd0) begin
                fine_step <= 2'd1;
                code      <= sar - 1'b1;
              end else if (fine_step != 2'd2 && sar != 4'd15) begin
                fine_step <= 2'd2;
                code      <= sar + 1'b1;
              end else begin
                code <= chosen_code;
                if (beyond_top || beyond_bottom) state <= FAULT;
                else begin
                  state         <= TRACK;
                  track_start   <= fb_count;
                  monitor_timer <= '0;
                  monitor_start <= fb_count;
                end
              end
            end
          end

          RETRY:
          if (timer == 10'(SETTLE_CYCLES - 1)) begin
            state         <= TRACK;
            timer         <= '0;
            track_start   <= fb_count;
            monitor_timer <= '0;
            monitor_start <= fb_count;
          end

          TRACK: begin
            if (override_reg) code <= band_force;
            if (quiet == 7'(LOCK_CYCLES)) begin
              state         <= LOCKED;
              monitor_timer <= '0;
              monitor_start <= fb_count;
              monitor_ended <= 1'b0;
              monitor_slip  <= 1'b0;
            end else if (timer == 10'(TIMEOUT_CYCLES - 1)) begin
              // one step towards the counts, then error
              timer <= '0;
              if (retried || override_reg) state <= FAULT;
              else if (track_fast) begin
                if (code == 4'd15) state <= FAULT;
                else begin
                  code    <= code + 1'b1;
                  retried <= 1'b1;
                  state   <= RETRY;
                end
              end else if (track_slow) begin
                if (code == 4'd0) state <= FAULT;
                else begin
                  code    <= code - 1'b1;
                  retried <= 1'b1;
                  state   <= RETRY;
                end
              end else begin
                retried <= 1'b1;
                state   <= RETRY;
              end
            end
          end

          LOCKED: begin
            if (override_reg) code <= band_force;
            if (wide_run > 8'(LOSS_CYCLES) || monitor_slip) begin
              state    <= SEARCH;
              timer    <= '0;
              sar      <= '0;
              sar_bit  <= 2'd3;
              fine     <= 1'b0;
              counting <= 1'b0;
              code     <= first_code;
              retried  <= 1'b0;
            end
          end

          FAULT: ;

          default: state <= IDLE;
        endcase
      end
    end

  // outputs
  assign en    = state != IDLE;
  assign hold  = !(state == TRACK || state == LOCKED);
  assign band  = code;
  assign p     = p_reg;
  assign trim  = trim_reg;
  assign lock  = state == LOCKED;
  assign error = state == FAULT;
  assign busy  = state == BIAS || state == START || state == SEARCH || state == RETRY || state == TRACK;

  always_ff @(posedge refo or negedge reset_n)
    if (!reset_n) rdata <= '0;
    else
      case (addr)
        2'd0: rdata <= {2'b00, start_reg, override_reg, p_reg};
        2'd1: rdata <= {4'b0000, code};
        2'd2: rdata <= {5'b00000, trim_reg};
        default: rdata <= {5'b00000, busy, error, lock};
      endcase

endmodule
