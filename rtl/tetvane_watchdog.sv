// Loss-of-reference watchdog and pump release, clocked by the divided ring.
`timescale 1ps/1fs

module tetvane_watchdog #(
  parameter logic [3:0] LOR_CYCLES = 4'd8
) (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst_n,
  input  logic restart,
  input  logic dn,
  input  logic lock,

  output logic frozen,      // pump frozen by a missing reference edge or by LOR
  output logic lor,
  output logic settled,     // second fb edge since the last restart has passed
  output logic lost,        // frozen, seen on the reference
  output logic starved      // reference absent for several fb cycles, seen on the reference
);

  localparam logic [3:0] STARVED_CYCLES = 4'd5;  // fb runs up to four reference periods per edge in the search

  // REFERENCE EDGE COUNT
  logic [3:0] ref_count, ref_gray;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_count + 4'd1;
      ref_gray  <= (ref_count + 4'd1) ^ ((ref_count + 4'd1) >> 1);
    end

  // The restart holds the counter, so fb stops while the fb-side state is cleared.
  logic fb_clear_n;
  assign fb_clear_n = rst_n & ~restart;

  // REFERENCE EDGES SEEN ON FB
  logic [3:0] ref_gray_fall, ref_gray_sync, ref_gray_last;

  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n)
      ref_gray_fall <= '0;
    else
      ref_gray_fall <= ref_gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      ref_gray_sync <= '0;
      ref_gray_last <= '0;
    end else begin
      ref_gray_sync <= ref_gray_fall;
      ref_gray_last <= ref_gray_sync;
    end

  // CYCLES WITHOUT A REFERENCE EDGE
  logic [3:0] missing, missing_next;
  logic       starved_fb;

  always_comb
    if (ref_gray_sync != ref_gray_last)
      missing_next = '0;
    else if (missing == 4'd15)
      missing_next = missing;
    else
      missing_next = missing + 4'd1;

  always_ff @(posedge fb or negedge fb_clear_n)
    if (!fb_clear_n) begin
      missing    <= '0;
      starved_fb <= 1'b0;
      lor        <= 1'b0;
    end else begin
      missing    <= missing_next;
      starved_fb <= missing_next >= STARVED_CYCLES;
      if (missing_next >= LOR_CYCLES)
        lor <= 1'b1;
    end

  // FREEZE
  // In lock DN is long gone by the fb falling edge. Still high there, it
  // proves that the reference edge of this cycle never came.
  logic armed_meta, armed;

  always_ff @(negedge fb or negedge fb_clear_n)
    if (!fb_clear_n) begin
      armed_meta <= 1'b0;
      armed      <= 1'b0;
      frozen     <= 1'b0;
    end else begin
      armed_meta <= lock;
      armed      <= armed_meta;
      if ((armed && dn) || lor)
        frozen <= 1'b1;
    end

  // PUMP RELEASE
  // The first fb edge after a restart can come up to 90 ps late, so the pump
  // is released on the falling edge after the second one.
  logic first_edge;

  always_ff @(negedge fb or negedge fb_clear_n)
    if (!fb_clear_n) begin
      first_edge <= 1'b0;
      settled    <= 1'b0;
    end else begin
      first_edge <= 1'b1;
      settled    <= first_edge;
    end

  // TO THE REFERENCE DOMAIN
  // frozen changes on fb falling edges, so it is sampled on reference rising edges.
  logic lost_meta, starved_fall;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      starved_fall <= 1'b0;
    else
      starved_fall <= starved_fb;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      lost_meta <= 1'b0;
      lost      <= 1'b0;
      starved   <= 1'b0;
    end else begin
      lost_meta <= frozen;
      lost      <= lost_meta;
      starved   <= starved_fall;
    end

endmodule
