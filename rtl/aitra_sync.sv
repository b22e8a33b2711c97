// Two-flop synchroniser for a level that crosses into the clock's domain.
`timescale 1ns / 1ps

module aitra_sync #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clock,
  input  logic reset_n,
  input  logic level,
  output logic synced
);

  logic meta;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      meta   <= RESET_VALUE;
      synced <= RESET_VALUE;
    end else begin
      meta   <= level;
      synced <= meta;
    end
  end

endmodule
