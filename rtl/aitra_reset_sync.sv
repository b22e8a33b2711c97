// Reset for one clock domain, asserted at once and released on the domain's own clock.
`timescale 1ns / 1ps

module aitra_reset_sync (
  input  logic clock,
  input  logic reset_n,
  output logic domain_reset_n
);

  logic meta;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      meta           <= 1'b0;
      domain_reset_n <= 1'b0;
    end else begin
      meta           <= 1'b1;
      domain_reset_n <= meta;
    end
  end

endmodule
