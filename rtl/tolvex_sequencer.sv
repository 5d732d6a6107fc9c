`timescale 1ns / 1ps

module tolvex_sequencer (
    input  logic        tclk,
    input  logic        trst_n,
    input  logic        ten,
    output logic [11:0] tsel
);

  localparam int SEGMENTS = 12;
  localparam int SLOTS = 2 * SEGMENTS;

  // slot 2k is all off, slot 2k + 1 selects segment k, slot SLOTS holds everything off until ten falls
  logic        active;
  logic [4:0]  slot;
  logic [4:0]  slot_next;
  logic [11:0] select;

  always_comb begin
    if (!active) slot_next = '0;
    else if (slot == 5'(SLOTS)) slot_next = slot;
    else slot_next = slot + 5'd1;
  end

  always_ff @(posedge tclk or negedge trst_n) begin
    if (!trst_n) begin
      active <= 1'b0;
      slot   <= '0;
      select <= '0;
    end else if (!ten) begin
      active <= 1'b0;
      slot   <= '0;
      select <= '0;
    end else begin
      active <= 1'b1;
      slot   <= slot_next;
      select <= slot_next[0] && slot_next < 5'(SLOTS) ? 12'd1 << slot_next[4:1] : '0;
    end
  end

  // registers power up in any state, so ten gates every select line
  assign tsel = select & {SEGMENTS{ten}};

endmodule
