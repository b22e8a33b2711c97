// Reset testbench that counts logic outputs left unknown, with the reference stopped and running.
`timescale 1ns / 1ps

module reset_tb;

  logic       ref_on;
  logic       div;
  logic       rst_n;
  logic       hi;
  logic       lo;
  logic       reg_write;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic       pd;
  logic       preset;
  logic       hold;
  logic       bypass;
  logic       gate_en;
  logic [4:0] n;
  logic [5:0] band;
  logic       lock;
  logic       loss_of_lock;
  logic       no_band_fits;
  logic       bad_ratio;
  logic [3:0] state;

  logic       running;
  logic [15:0] unknown_ports;
  integer     samples;

  aitra_logic dut (.*);

  // CLOCKS
  initial ref_on = 1'b0;
  always #10 if (running) ref_on = !ref_on;

  // CHECK
  task automatic sample(input string phase);
    logic [15:0] seen;
    seen = {$isunknown(reg_rdata), $isunknown(pd), $isunknown(preset), $isunknown(hold),
            $isunknown(bypass), $isunknown(gate_en), $isunknown(n), $isunknown(band),
            $isunknown(lock), $isunknown(loss_of_lock), $isunknown(no_band_fits),
            $isunknown(bad_ratio), $isunknown(state), 3'b000};
    samples++;
    if (seen != '0)
      $display("unknown at %0t ns (%s): mask %b", $time, phase, seen);
    unknown_ports |= seen;
  endtask

  task automatic watch(input string phase, input integer count);
    repeat (count) begin
      #7 sample(phase);
    end
  endtask

  initial begin
    unknown_ports = '0;
    samples       = 0;
    running       = 1'b0;
    rst_n         = 1'b0;
    div           = 1'b0;
    reg_write     = 1'b0;
    reg_addr      = 2'd0;
    reg_wdata     = 8'd0;

    // Analog outputs are undefined while the blocks are powered down.
    hi = 1'bx;
    lo = 1'bx;

    // REFERENCE STOPPED
    #1 watch("reset, reference stopped", 10);
    rst_n = 1'b1;
    watch("released, reference stopped", 10);

    // REFERENCE RUNNING
    rst_n   = 1'b0;
    #3 running = 1'b1;
    watch("reset, reference running", 10);
    @(negedge ref_on) rst_n = 1'b1;
    watch("released, reference running", 30);

    // REFERENCE STOPS AGAIN
    running = 1'b0;
    watch("reference stopped after release", 10);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown_ports));
    $finish;
  end

endmodule
