`timescale 1ns / 1ps

module reset_tb;

  localparam int SEGMENTS = 12;
  localparam int SLOTS = 2 * SEGMENTS;
  localparam real TCLK_PERIOD = 20.0;

  logic        tclk = 1'b0;
  logic        trst_n = 1'b1;
  logic        ten = 1'b0;
  logic [11:0] tsel;
  int          unknowns = 0;

  tolvex_sequencer sequencer (.tclk, .trst_n, .ten, .tsel);

  task automatic check(input string when);
    for (int k = 0; k < SEGMENTS; k++)
      if ($isunknown(tsel[k])) begin
        unknowns++;
        $display("%s: tsel%0d is %b", when, k, tsel[k]);
      end
  endtask

  initial begin
    // power-up with trst_n never asserted, tclk idle and ten low
    #5;
    if (!$isunknown(sequencer.select)) begin
      unknowns++;
      $display("power-up: the select register is known, so the unknown-register case did not run");
    end
    check("power-up, ten low");

    // reset asserted, released, then a whole run
    #5 trst_n = 1'b0;
    #1 check("reset asserted, ten low");
    ten = 1'b1;
    #1 check("reset asserted, ten high");
    trst_n = 1'b1;
    #1 check("reset released, ten high");
    for (int slot = 0; slot < SLOTS + 2; slot++) begin
      #(TCLK_PERIOD / 2) tclk = 1'b1;
      #1 check($sformatf("slot %0d, after the edge", slot));
      #(TCLK_PERIOD / 2 - 1) tclk = 1'b0;
    end
    ten = 1'b0;
    #1 check("ten low after the run");

    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
