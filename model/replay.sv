`timescale 1ps / 1fs

// Plays a record through the model: each line of +record=FILE gives a clk rising edge (s), the code
// latched there and the instant (s) at which that code's output is sampled.
module replay;

  localparam int LONGEST = 4096;
  localparam real PS = 1e-12;
  localparam real HALF_PERIOD = 2000.0;  // ps

  logic clk = 1'b0;
  logic [7:0] d = '0;
  logic ten = 1'b0;
  logic [11:0] tsel = '0;
  real outp, outn, ipad;

  tolvex_model model (.*);

  real edge_at[LONGEST], sample_at[LONGEST];
  int code[LONGEST];
  int length;

  initial begin
    string record, output_path;
    int file, found;
    real edge_s, sample_s;
    int value;
    if (!$value$plusargs("record=%s", record)) $fatal(1, "replay: no +record=FILE");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "replay: no +out=FILE");
    file = $fopen(record, "r");
    if (file == 0) $fatal(1, "replay: cannot open %s", record);
    length = 0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%f %d %f\n", edge_s, value, sample_s);
      if (found != 3) $fatal(1, "replay: unreadable line %0d of %s", length + 1, record);
      if (length == LONGEST) $fatal(1, "replay: %s is longer than %0d codes", record, LONGEST);
      edge_at[length] = edge_s / PS;
      code[length] = value;
      sample_at[length] = sample_s / PS;
      length++;
    end
    $fclose(file);
    if (length == 0) $fatal(1, "replay: %s holds no code", record);

    fork
      drive();
      sample(output_path);
    join
    $finish;
  end

  // data changes half a period before its rising edge, the clock falls half a period after
  task automatic drive();
    for (int i = 0; i < length; i++) begin
      if (edge_at[i] - HALF_PERIOD > $realtime) #(edge_at[i] - HALF_PERIOD - $realtime);
      d = code[i];
      #(edge_at[i] - $realtime) clk = 1'b1;
      #(HALF_PERIOD) clk = 1'b0;
    end
  endtask

  task automatic sample(input string path);
    int file;
    file = $fopen(path, "w");
    for (int i = 0; i < length; i++) begin
      #(sample_at[i] - $realtime);
      $fwrite(file, "%.15e %0d %.12e\n", sample_at[i] * PS, code[i], outn - outp);
    end
    $fclose(file);
  endtask

endmodule
