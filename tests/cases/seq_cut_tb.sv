// =============================================================================
// seq_cut_tb.sv  cut input of the DC bench's sequencer wrapper
// =============================================================================

`timescale 1ns / 1ps

module seq_cut_tb;

  localparam real TICK = 120.0;

  logic clk = 0, rst_n = 0, osr = 0, cmp = 0, cut = 0;
  logic [25:0] ctl;
  logic [13:0] dac;

  mahix_seq_cut_cosim dut (.in({clk, rst_n, osr, cmp, cut}), .ctl(ctl), .dac(dac));

  always #(TICK / 2) clk = ~clk;

  // decisions that differ from cycle to cycle
  always @(negedge clk) cmp = $random;

  // Reset cycle 0 starts 3 ticks after the release. Cut in the middle of the
  // third counted cycle, and again in a reset cycle.
  initial begin
    #(2.5 * TICK) rst_n = 1;
    #(47 * TICK) cut = 1;
    #(TICK) cut = 0;
    #(8 * TICK * 1.5) cut = 1;
    #(TICK) cut = 0;
    #(8 * TICK * 40) $finish;
  end

  // one line a cycle: kind, cycle count, code, frame mark, reset window
  always @(posedge clk)
    if (dut.cosim.seq.tick == 3'd0)
      $display("cycle %0d %0d %0d %b %b", dut.cosim.seq.kind, dut.cosim.seq.cycle, ctl[4:2], ctl[1], ctl[0]);

endmodule
