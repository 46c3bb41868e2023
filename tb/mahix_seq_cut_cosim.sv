// =============================================================================
// mahix_seq_cut_cosim.sv  cosim wrapper that can end a conversion early
// =============================================================================

`timescale 1ns / 1ps

// Bench only. A rise of cut during a counted cycle makes that cycle the last
// of its conversion: the cycle counter is loaded with the last count, so the
// sequencer's own logic ends the conversion at the close of the cycle and goes
// through its two reset cycles as after a whole frame. The DC bench uses it to
// shorten the conversion that only presets the opposite full scale.
module mahix_seq_cut_cosim (
    input  logic [4:0]  in,    // clk rst_n osr cmp cut
    output logic [25:0] ctl,
    output logic [13:0] dac
);

  mahix_seq_cosim cosim (
      .in (in[4:1]),
      .ctl(ctl),
      .dac(dac)
  );

  always @(posedge in[0])
    if (cosim.seq.kind == cosim.seq.COUNTED) cosim.seq.cycle = cosim.seq.last_cycle;

endmodule
