// Lock and loss-of-lock detection, with the fb edge count that the band search shares.
`timescale 1ps/1fs

module tetvane_lock #(
  parameter logic [6:0] NEAR_CYCLES   = 7'd64,
  parameter logic [5:0] WINDOW_CYCLES = 6'd32    // one count window, at most 32
) (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       rst_n,
  input  logic       near,
  input  logic       tracking,    // loop closed and counting
  input  logic       lost,        // reference edge missing

  output logic [7:0] fb_edges,    // running fb edge count on the reference clock
  output logic       lock,
  output logic       lol_event
);

  localparam logic [4:0] LAST_PHASE = 5'(WINDOW_CYCLES - 6'd1);

  // FB EDGE COUNT
  // Gray code, so a sample taken while it steps is off by one edge at most,
  // even with fb four times faster than the reference.
  logic [7:0] fb_count, fb_gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count + 8'd1;
      fb_gray  <= (fb_count + 8'd1) ^ ((fb_count + 8'd1) >> 1);
    end

  // SYNCHRONISERS
  logic [7:0] fb_gray_fall, fb_gray_sync;
  logic       near_fall, near_sync;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      fb_gray_fall <= '0;
      near_fall    <= 1'b0;
    end else begin
      fb_gray_fall <= fb_gray;
      near_fall    <= near;
    end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      fb_gray_sync <= '0;
      near_sync    <= 1'b0;
    end else begin
      fb_gray_sync <= fb_gray_fall;
      near_sync    <= near_fall;
    end

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    gray_to_binary[7] = gray[7];
    for (int bit_index = 6; bit_index >= 0; bit_index--)
      gray_to_binary[bit_index] = gray_to_binary[bit_index + 1] ^ gray[bit_index];
  endfunction

  assign fb_edges = gray_to_binary(fb_gray_sync);

  // COUNT WINDOWS
  logic [4:0] phase;
  logic [7:0] window_start, last_count, count;
  logic [1:0] windows;          // complete windows since tracking began, up to 2
  logic       counts_equal;
  logic [6:0] near_run;
  logic       window_end, count_changed;

  assign window_end    = phase == LAST_PHASE;
  assign count         = fb_edges - window_start;
  assign count_changed = window_end && windows != 2'd0 && count != last_count;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= '0;
      window_start <= '0;
      last_count   <= '0;
      windows      <= '0;
      counts_equal <= 1'b0;
      near_run     <= '0;
      lock         <= 1'b0;
      lol_event    <= 1'b0;
    end else if (!tracking || lost) begin
      phase        <= '0;
      window_start <= fb_edges;
      windows      <= '0;
      counts_equal <= 1'b0;
      near_run     <= '0;
      lock         <= 1'b0;
      lol_event    <= lock && lost;
    end else begin
      phase <= window_end ? 5'd0 : phase + 5'd1;
      if (window_end) begin
        window_start <= fb_edges;
        last_count   <= count;
        counts_equal <= windows != 2'd0 && count == last_count;
        if (windows != 2'd2)
          windows <= windows + 2'd1;
      end

      // Written so that an unknown NEAR counts as low.
      if (near_sync) begin
        if (near_run != NEAR_CYCLES)
          near_run <= near_run + 7'd1;
      end else
        near_run <= '0;

      lol_event <= 1'b0;
      if (!lock) begin
        if (near_run == NEAR_CYCLES && counts_equal && !count_changed)
          lock <= 1'b1;
      end else if (near_sync && !count_changed)
        lock <= 1'b1;
      else begin
        lock      <= 1'b0;
        lol_event <= 1'b1;
      end
    end

endmodule
