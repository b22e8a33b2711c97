// Flat-vector wrapper of the logic for co-simulation in ngspice through d_cosim.
`timescale 1ns / 1ps

module aitra_logic_cosim (
  input  logic [15:0] in,
  output logic [23:0] out
);

  logic [7:0] reg_rdata; // read port not brought out

  aitra_logic logic_core (
    .ref_on      (in[0]),
    .div         (in[1]),
    .rst_n       (in[2]),
    .hi          (in[3]),
    .lo          (in[4]),
    .reg_write   (in[5]),
    .reg_addr    (in[7:6]),
    .reg_wdata   (in[15:8]),
    .reg_rdata,
    .pd          (out[0]),
    .preset      (out[1]),
    .hold        (out[2]),
    .bypass      (out[3]),
    .gate_en     (out[4]),
    .n           (out[9:5]),
    .band        (out[15:10]),
    .lock        (out[16]),
    .loss_of_lock(out[17]),
    .no_band_fits(out[18]),
    .bad_ratio   (out[19]),
    .state       (out[23:20])
  );

endmodule
