`timescale 1ps / 1fs

// Real-number model of the converter. Each segment steers a main and a complementary current into
// two branch nodes, each top cascode feeds its output from its branch node, and each output is a
// parallel R and C into the 200 ohm load.
module tolvex_model (
    input  logic       clk,
    input  logic [7:0] d,
    input  logic       ten,
    input  logic [11:0] tsel,
    output real        outp,
    output real        outn,
    output real        ipad
);

  localparam int SEGMENTS = 12;
  localparam real DT = 40.0;  // ps
  localparam real PS = 1e-12;
  localparam real SETTLED = 1e-7;  // V a step, 0.6 uV at the samples of the sfdr record

  // supply and load, the array's output admittance at low current, and what each unit conducting
  // main current adds
  real avdd, rload, cnext, vmid, cfix, gfix, cmain, gmain;
  // top cascode a unit: i = ispec * ln(1 + exp((v0 - vb) / slope))^2, and its branch capacitance at
  // complementary current and at none
  real ispec, v0, slope, cbranch, cbranch_off;
  // each segment's units, currents and switching
  real units[SEGMENTS], imain[SEGMENTS], icomp[SEGMENTS];
  real delay_on[SEGMENTS], delay_off[SEGMENTS], transition[SEGMENTS];
  real comp;

  // state: share of the main current on branch p, and the branch node voltages
  real share[SEGMENTS], share_from[SEGMENTS], share_to[SEGMENTS], switch_at[SEGMENTS];
  real vbp[SEGMENTS], vbn[SEGMENTS], top_branch_p[SEGMENTS], top_branch_n[SEGMENTS];
  logic quiet[SEGMENTS];
  logic resting;
  logic [11:0] latched;

  // branch voltage at which the cascode carries current i, held above junction leakage
  function automatic real settled(input real i);
    real floor;
    floor = i > 1e-6 * ispec ? i : 1e-6 * ispec;
    settled = v0 - slope * $ln($exp($sqrt(floor / ispec)) - 1.0);
  endfunction

  function automatic logic [11:0] segments_of(input logic [7:0] code);
    for (int k = 0; k < 7; k++) segments_of[k] = code[7:5] > k;
    for (int b = 0; b < 5; b++) segments_of[7 + b] = code[4 - b];
  endfunction

  // one "name value" line a parameter, in this order, with each segment's six after the globals
  task automatic load(input string path);
    int file;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    avdd = read_parameter(file, "avdd");
    rload = read_parameter(file, "rload");
    cnext = read_parameter(file, "cnext");
    vmid = read_parameter(file, "vmid");
    cfix = read_parameter(file, "cfix");
    gfix = read_parameter(file, "gfix");
    cmain = read_parameter(file, "cmain");
    gmain = read_parameter(file, "gmain");
    ispec = read_parameter(file, "ispec");
    v0 = read_parameter(file, "v0");
    slope = read_parameter(file, "slope");
    cbranch = read_parameter(file, "cbranch");
    cbranch_off = read_parameter(file, "cbranch_off");
    comp = read_parameter(file, "comp");
    for (int k = 0; k < SEGMENTS; k++) begin
      units[k] = read_parameter(file, "units");
      imain[k] = read_parameter(file, "imain");
      icomp[k] = read_parameter(file, "icomp");
      delay_on[k] = read_parameter(file, "delay_on");
      delay_off[k] = read_parameter(file, "delay_off");
      transition[k] = read_parameter(file, "transition");
    end
    $fclose(file);
  endtask

  function automatic real read_parameter(input int file, input reg [8*16:1] wanted);
    reg [8*16:1] name;
    real value;
    if ($fscanf(file, "%s %f\n", name, value) != 2 || name != wanted)
      $fatal(1, "model: parameter %0s expected, %0s found", wanted, name);
    read_parameter = value;
  endfunction

  function real branch_in(input int k, input logic p);
    real main, other;
    main = imain[k] * (p ? share[k] : 1.0 - share[k]);
    other = comp * icomp[k] * (p ? 1.0 - share[k] : share[k]);
    branch_in = main + other;
  endfunction

  // a branch's capacitance follows its current from none up to the complementary current
  function real branch_capacitance(input int k, input real iin);
    real level;
    level = icomp[k] > 0.0 ? iin / icomp[k] : 1.0;
    level = level > 1.0 ? 1.0 : level;
    branch_capacitance = units[k] * (cbranch_off + (cbranch - cbranch_off) * level);
  endfunction

  // one step of a branch node, linearised about its present voltage and solved exactly over the step,
  // so that a branch at almost no current stays stable; gives the cascode's current at the end of the step
  real stepped;
  function real branch_step(input int k, input real vb, input real iin);
    real x, grow, smooth, current, slope_now;
    x = (v0 - vb) / slope;
    if (x > 30.0) begin
      current = ispec * x * x;
      slope_now = -2.0 * ispec * x / slope;
    end else begin
      grow = $exp(x);
      smooth = $ln(1.0 + grow);
      current = ispec * smooth * smooth;
      slope_now = -2.0 * ispec * smooth / slope * grow / (1.0 + grow);
    end
    stepped = vb + exponential_step((units[k] * current - iin) / branch_capacitance(k, iin),
                                    units[k] * slope_now / branch_capacitance(k, iin));
    branch_step = units[k] * (current + slope_now * (stepped - vb));
  endfunction

  // exact step of dv/dt = rate + rate_slope * (v - v_now) over DT, rate_slope negative
  function real exponential_step(input real rate, input real rate_slope);
    real h;
    h = rate_slope * DT * PS;
    exponential_step = h > -1e-6 ? rate * DT * PS : rate * ($exp(h) - 1.0) / rate_slope;
  endfunction

  function real output_step(input real vout, input real itop, input real main_units);
    real c, g;
    c = cnext + cfix + main_units * cmain;
    g = gfix + main_units * gmain;
    output_step = vout + exponential_step(((avdd - vout) / rload - g * (vout - vmid) - itop) / c, -(1.0 / rload + g) / c);
  endfunction

  string path;
  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    load(path);
    if (rload <= 0.0 || ispec <= 0.0 || slope <= 0.0 || cbranch <= 0.0 || cbranch_off <= 0.0)
      $fatal(1, "model: %s holds a value out of range", path);
    for (int k = 0; k < SEGMENTS; k++)
      if (units[k] <= 0.0 || imain[k] <= 0.0 || icomp[k] < 0.0 || transition[k] <= 0.0)
        $fatal(1, "model: %s holds a value out of range for segment %0d", path, k);
    latched = '0;
    for (int k = 0; k < SEGMENTS; k++) begin
      share[k] = 0.0;
      share_from[k] = 0.0;
      share_to[k] = 0.0;
      switch_at[k] = 0.0;
      vbp[k] = settled(branch_in(k, 1'b1) / units[k]);
      vbn[k] = settled(branch_in(k, 1'b0) / units[k]);
      quiet[k] = 1'b0;
    end
    resting = 1'b0;
    outp = avdd - rload * total(1'b1);
    outn = avdd - rload * total(1'b0);
    ipad = 0.0;
  end

  function automatic real total(input logic p);
    total = 0.0;
    for (int k = 0; k < SEGMENTS; k++) total += branch_in(k, p);
  endfunction

  // latches: the code on the rising edge, code 0 and transparent while ten is high
  always @(posedge clk or ten) begin
    logic [11:0] next;
    next = ten ? 12'd0 : segments_of(d);
    for (int k = 0; k < SEGMENTS; k++)
      if (next[k] != latched[k]) begin
        share_from[k] = share[k];
        share_to[k] = next[k];
        switch_at[k] = $realtime + (next[k] ? delay_on[k] : delay_off[k]) / PS;
        quiet[k] = 1'b0;
        resting = 1'b0;
      end
    latched = next;
  end

  // the whole model rests once every segment and both outputs have settled, until the next edge
  always @(ten or tsel) resting = 1'b0;

  always #(DT) if (!resting) begin
    real now, progress, moved, still, top_p, top_n, to_pad, main_p, main_n;
    now = $realtime;
    top_p = 0.0;
    top_n = 0.0;
    to_pad = 0.0;
    main_p = 0.0;
    main_n = 0.0;
    for (int k = 0; k < SEGMENTS; k++) begin
      // a segment whose transition is over and whose branch nodes have settled keeps its currents
      if (!quiet[k]) begin
        progress = (now - switch_at[k]) / (transition[k] / PS);
        progress = progress < 0.0 ? 0.0 : progress > 1.0 ? 1.0 : progress;
        share[k] = share_from[k] + (share_to[k] - share_from[k]) * progress;
        top_branch_p[k] = branch_step(k, vbp[k], branch_in(k, 1'b1));
        moved = stepped - vbp[k];
        vbp[k] = stepped;
        top_branch_n[k] = branch_step(k, vbn[k], branch_in(k, 1'b0));
        moved = (moved < 0.0 ? -moved : moved) + (stepped > vbn[k] ? stepped - vbn[k] : vbn[k] - stepped);
        vbn[k] = stepped;
        quiet[k] = progress >= 1.0 && moved < SETTLED;
      end

      top_p += top_branch_p[k];
      if (ten && tsel[k]) to_pad += top_branch_n[k];
      else top_n += top_branch_n[k];
      main_p += units[k] * share[k];
      main_n += units[k] * (1.0 - share[k]);
    end

    still = outp;
    outp = output_step(outp, top_p, main_p);
    moved = outp > still ? outp - still : still - outp;
    still = outn;
    outn = output_step(outn, top_n, main_n);
    moved += outn > still ? outn - still : still - outn;
    ipad = to_pad;
    resting = moved < SETTLED;
    for (int k = 0; k < SEGMENTS; k++) resting &= quiet[k];
  end

endmodule
