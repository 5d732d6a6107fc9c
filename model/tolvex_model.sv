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
  localparam real DT = 2.0;  // ps
  localparam real PS = 1e-12;

  // supply, load and the array's output admittance a conducting unit adds
  real avdd, rload, cnext, vmid, cfix, cunit, gunit;
  // top cascode a unit: i = ispec * ln(1 + exp((v0 - vb) / slope))^2, and its branch capacitance
  real ispec, v0, slope, cbranch;
  // each segment's units, currents and switching
  real units[SEGMENTS], imain[SEGMENTS], icomp[SEGMENTS];
  real delay_on[SEGMENTS], delay_off[SEGMENTS], transition[SEGMENTS];
  real comp;

  // state: share of the main current on branch p, and the branch node voltages
  real share[SEGMENTS], share_from[SEGMENTS], share_to[SEGMENTS], switch_at[SEGMENTS];
  real vbp[SEGMENTS], vbn[SEGMENTS];
  logic [11:0] latched;

  function automatic real cascode(input real vb);
    real x;
    x = (v0 - vb) / slope;
    cascode = x > 30.0 ? ispec * x * x : ispec * $ln(1.0 + $exp(x)) ** 2;
  endfunction

  // di/dvb of the same characteristic, always negative
  function automatic real cascode_slope(input real vb);
    real x, smooth;
    x = (v0 - vb) / slope;
    smooth = x > 30.0 ? x : $ln(1.0 + $exp(x));
    cascode_slope = -2.0 * ispec * smooth / slope * (x > 30.0 ? 1.0 : 1.0 / (1.0 + $exp(-x)));
  endfunction

  // branch voltage at which the cascode carries current i
  function automatic real settled(input real i);
    settled = v0 - slope * $ln($exp($sqrt(i / ispec)) - 1.0);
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
    cunit = read_parameter(file, "cunit");
    gunit = read_parameter(file, "gunit");
    ispec = read_parameter(file, "ispec");
    v0 = read_parameter(file, "v0");
    slope = read_parameter(file, "slope");
    cbranch = read_parameter(file, "cbranch");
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

  function automatic real branch_in(input int k, input logic p);
    real main, other;
    main = imain[k] * (p ? share[k] : 1.0 - share[k]);
    other = comp * icomp[k] * (p ? 1.0 - share[k] : share[k]);
    branch_in = main + other;
  endfunction

  // backward Euler, linearised, so that a branch at almost no current stays stable
  function automatic real branch_step(input int k, input real vb, input real iin);
    real c;
    c = units[k] * cbranch;
    branch_step = vb + DT * PS * (units[k] * cascode(vb) - iin) / (c - DT * PS * units[k] * cascode_slope(vb));
  endfunction

  string path;
  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    load(path);
    if (rload <= 0.0 || ispec <= 0.0 || slope <= 0.0 || cbranch <= 0.0) $fatal(1, "model: %s misses a parameter", path);
    latched = '0;
    for (int k = 0; k < SEGMENTS; k++) begin
      share[k] = 0.0;
      share_from[k] = 0.0;
      share_to[k] = 0.0;
      switch_at[k] = 0.0;
      vbp[k] = settled(branch_in(k, 1'b1) / units[k]);
      vbn[k] = settled(branch_in(k, 1'b0) / units[k]);
    end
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
      end
    latched = next;
  end

  always #(DT) begin
    real now, progress, ip, in_, conducting_p, conducting_n, cp, cn, gp, gn, tp, tn, to_pad;
    now = $realtime;
    ip = 0.0;
    in_ = 0.0;
    to_pad = 0.0;
    conducting_p = 0.0;
    conducting_n = 0.0;
    for (int k = 0; k < SEGMENTS; k++) begin
      progress = (now - switch_at[k]) / (transition[k] / PS);
      progress = progress < 0.0 ? 0.0 : progress > 1.0 ? 1.0 : progress;
      share[k] = share_from[k] + (share_to[k] - share_from[k]) * progress;
      vbp[k] = branch_step(k, vbp[k], branch_in(k, 1'b1));
      vbn[k] = branch_step(k, vbn[k], branch_in(k, 1'b0));
      tp = units[k] * cascode(vbp[k]);
      tn = units[k] * cascode(vbn[k]);
      ip += tp;
      if (ten && tsel[k]) to_pad += tn;
      else in_ += tn;
      conducting_p += units[k] * (comp > 0.0 ? 1.0 : share[k]);
      conducting_n += units[k] * (comp > 0.0 ? 1.0 : 1.0 - share[k]);
    end

    // each output: load to avdd, the array's conductance about vmid, and its capacitance
    cp = cnext + cfix + conducting_p * cunit;
    cn = cnext + cfix + conducting_n * cunit;
    gp = 1.0 / rload + conducting_p * gunit;
    gn = 1.0 / rload + conducting_n * gunit;
    outp = outp + DT * PS * ((avdd - outp) / rload - conducting_p * gunit * (outp - vmid) - ip) / (cp + DT * PS * gp);
    outn = outn + DT * PS * ((avdd - outn) / rload - conducting_n * gunit * (outn - vmid) - in_) / (cn + DT * PS * gn);
    ipad = to_pad;
  end

endmodule
