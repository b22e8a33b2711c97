// Gated counter and reference watchdog, clocked by the divided clock.
`timescale 1ns / 1ps

module aitra_divided (
  input  logic       div,
  input  logic       reset_n,
  input  logic       gate_request,     // reference domain
  input  logic       reference_toggle, // reference domain, flips every reference cycle
  output logic [7:0] count,
  output logic       count_toggle,
  output logic       watchdog
);

  localparam logic [2:0] QUIET_LIMIT = 3'd4;

  logic       div_reset_n;
  logic       gate;
  logic       gate_last;
  logic [7:0] counter;
  logic       reference_seen;
  logic       reference_last;
  logic [2:0] quiet;

  aitra_reset_sync div_reset (.clock(div), .reset_n, .domain_reset_n(div_reset_n));
  aitra_sync gate_sync (.clock(div), .reset_n(div_reset_n), .level(gate_request), .synced(gate));
  aitra_sync reference_sync (.clock(div), .reset_n(div_reset_n), .level(reference_toggle),
                             .synced(reference_seen));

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
  always_ff @(posedge div or negedge div_reset_n) begin
    if (!div_reset_n) begin
      reference_last <= 1'b0;
      quiet          <= '0;
      watchdog       <= 1'b0;
    end else begin
      reference_last <= reference_seen;
      if (reference_seen != reference_last) begin
        quiet    <= '0;
        watchdog <= 1'b0;
      end else if (quiet != QUIET_LIMIT - 3'd1) begin
        quiet <= quiet + 3'd1;
      end else begin
        watchdog <= 1'b1;
      end
    end
  end

endmodule
