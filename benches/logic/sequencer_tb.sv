`timescale 1ns / 1ps

module sequencer_tb;

  localparam int SEGMENTS = 12;
  localparam int SLOTS = 2 * SEGMENTS;
  localparam real TCLK_PERIOD = 20.0;
  localparam real UNIT_CURRENT = 7.843e-6;
  // relative to the selected segment, and against one unit in the all-off slots
  localparam real TOLERANCE = 1e-6;

  logic        tclk = 1'b1;
  logic        trst_n = 1'b1;
  logic        ten = 1'b0;
  logic        clk = 1'b0;
  logic [7:0]  d = 8'd200;
  logic [11:0] tsel;
  real         outp, outn, ipad;
  int          failures = 0;

  tolvex_sequencer sequencer (.tclk, .trst_n, .ten, .tsel);
  tolvex_model model (.clk, .d, .ten, .tsel, .outp, .outn, .ipad);

  // rising edges at 20 ns and every 20 ns after
  always #(TCLK_PERIOD / 2) tclk = ~tclk;

  function automatic real weight(input int segment);
    weight = segment < 7 ? 32.0 : real'(1 << (SEGMENTS - 1 - segment));
  endfunction

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("%s", message);
  endtask

  task automatic check_off(input string when);
    if (tsel !== '0) fail($sformatf("%s: tsel %b, expected all off", when, tsel));
    if (magnitude(ipad) > TOLERANCE * UNIT_CURRENT)
      fail($sformatf("%s: pad current %.6g uA, expected none", when, ipad * 1e6));
  endtask

  // slot 2k is all off, slot 2k + 1 selects segment k, and every slot from SLOTS on is off
  task automatic check_slot(input int slot);
    int segment;
    real expected;
    if (slot % 2 == 0 || slot >= SLOTS) begin
      check_off($sformatf("slot %0d", slot));
      return;
    end
    segment = slot / 2;
    expected = weight(segment) * UNIT_CURRENT;
    if (tsel !== 12'd1 << segment)
      fail($sformatf("slot %0d: tsel %b, expected segment %0d alone", slot, tsel, segment));
    if (magnitude(ipad / expected - 1.0) > TOLERANCE)
      fail($sformatf("slot %0d: pad current %.9g uA, expected segment %0d's %.9g uA", slot, ipad * 1e6, segment,
                     expected * 1e6));
  endtask

  // each slot is read 15 ns after the edge that starts it
  task automatic run_slots(input int count);
    for (int slot = 0; slot < count; slot++) begin
      @(posedge tclk);
      #(0.75 * TCLK_PERIOD);
      check_slot(slot);
    end
  endtask

  initial begin
    // a nonzero code latched, then clk stopped low
    repeat (3) begin
      #2 clk = 1'b1;
      #2 clk = 1'b0;
    end

    #1 trst_n = 1'b0;
    #1 trst_n = 1'b1;
    check_off("after reset, ten low");
    #2 ten = 1'b1;
    #1 check_off("ten high before the first tclk edge");

    // a whole run, with the slot held off after the last segment
    run_slots(SLOTS + 3);
    ten = 1'b0;
    #1 check_off("ten low after the run");
    repeat (3) begin
      @(posedge tclk);
      #(0.75 * TCLK_PERIOD) check_off("tclk running with ten low");
    end

    // ten falling in a selected slot deselects at once, and the next run starts again at slot 0
    @(negedge tclk) ten = 1'b1;
    run_slots(6);
    ten = 1'b0;
    #1 check_off("ten fallen in segment 2's slot");
    @(posedge tclk);
    #(0.75 * TCLK_PERIOD) check_off("tclk running with ten low");

    // reset in a selected slot, released with ten still high
    @(negedge tclk) ten = 1'b1;
    run_slots(8);
    trst_n = 1'b0;
    #1 check_off("reset in segment 3's slot");
    trst_n = 1'b1;
    run_slots(4);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
