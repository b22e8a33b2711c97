// Gated counter and reference watchdog, clocked by the divided clock.
`timescale 1ns / 1ps

module aitra_divided (
  input  logic       div,
  input  logic       reset_n,
  input  logic       gate_request,     // reference domain
  input  logic [2:0] reference_phase,  // reference domain, Johnson count of reference edges
  output logic [7:0] count,
  output logic       count_toggle,
  output logic       watchdog
);

  localparam logic [2:0] QUIET_LIMIT = 3'd4;

  logic       div_reset_n;
  logic       gate;
  logic       gate_last;
  logic [7:0] counter;
  logic [2:0] reference_seen;
  logic [2:0] reference_last;
  logic       armed;
  logic [2:0] quiet;

  aitra_reset_sync div_reset (.clock(div), .reset_n, .domain_reset_n(div_reset_n));
  aitra_sync gate_sync (.clock(div), .reset_n(div_reset_n), .level(gate_request), .synced(gate));
  // One bit of the Johnson count moves at each reference edge, so the synchronised word is always
  // a count that the reference has passed through.
  for (genvar i = 0; i < 3; i++) begin : reference_sync
    aitra_sync bit_sync (.clock(div), .reset_n(div_reset_n), .level(reference_phase[i]),
                         .synced(reference_seen[i]));
  end

  // GATED COUNTER
  always_ff @(posedge div or negedge div_reset_n) begin
    if (!div_reset_n) begin
      gate_last    <= 1'b0;
      counter      <= '0;
      count        <= '0;
      count_toggle <= 1'b0;
    end else begin
      gate_last <= gate;
      if (gate && !gate_last)
        counter <= 8'd1;
      else if (gate && counter != 8'hff)
        counter <= counter + 8'd1;

      // The count is held until the next gate ends, long after the reference side has read it.
      if (!gate && gate_last) begin
        count        <= counter;
        count_toggle <= !count_toggle;
      end
    end
  end

  // WATCHDOG
  // A count of six states tells the reference apart from a stop for divided clocks above 8.4 MHz,
  // where a single toggle would alias whenever two reference edges fall between divided edges.
  // The watchdog arms at the first reference edge it sees after reset.
  always_ff @(posedge div or negedge div_reset_n) begin
    if (!div_reset_n) begin
      reference_last <= '0;
      armed          <= 1'b0;
      quiet          <= '0;
      watchdog       <= 1'b0;
    end else begin
      reference_last <= reference_seen;
      if (reference_seen != reference_last) begin
        armed    <= 1'b1;
        quiet    <= '0;
        watchdog <= 1'b0;
      end else if (!armed) begin
        quiet <= '0;
      end else if (quiet != QUIET_LIMIT - 3'd1) begin
        quiet <= quiet + 3'd1;
      end else begin
        watchdog <= 1'b1;
      end
    end
  end

endmodule
