`timescale 1ns/1ps
// Batch testbench that runs the conversion logic around the converter model.
module model_tb;

  localparam real PERIOD = 1000.0 / 60.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       slow = 1'b0;
  logic       pd = 1'b0;
  logic       cmp_p;
  logic       track;
  logic       cmp_clk;
  logic [8:0] dac_up;
  logic [8:0] dac_dn;
  logic [9:0] dout;
  logic       valid;
  real        vinp = 0.5;
  real        vinn = 0.5;

  sar_logic u_logic (.*);

  sar_adc_model u_model (
    .vinp(vinp), .vinn(vinn), .track(track), .cmp_clk(cmp_clk),
    .dac_up(dac_up), .dac_dn(dac_dn), .cmp_p(cmp_p)
  );

  always #(PERIOD / 2) clk = !clk;

  // TRANSITION LEVELS
  // One line a draw, the held difference in volts at the edges of codes 1 to 1023.
  task automatic write_levels(input string path, input int draws);
    int handle;
    int seed;
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "model_tb: cannot write %s", path);
    seed = u_model.mismatch_seed;
    for (int draw = 0; draw < ((draws > 0) ? draws : 1); draw++) begin
      if (draws > 0) u_model.draw(seed);
      else           u_model.nominal();
      for (int code = 1; code < 1024; code++)
        $fwrite(handle, "%.9e%s", u_model.transition(code), (code == 1023) ? "\n" : " ");
    end
    $fclose(handle);
  endtask

  // INPUTS
  real inputs[$];

  task automatic read_inputs(input string path);
    int handle;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model_tb: cannot read %s", path);
    while ($fscanf(handle, "%f", value) == 1) inputs.push_back(value);
    $fclose(handle);
    if (inputs.size() == 0) $fatal(1, "model_tb: no input in %s", path);
  endtask

  // HELD DIFFERENCE
  // The logic stays in reset, so TRACK stays low and each input is sampled here.
  task automatic write_held(input string path, input real hold);
    int handle;
    real early;
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "model_tb: cannot write %s", path);
    foreach (inputs[index]) begin
      vinp = u_model.vcm + 0.5 * inputs[index];
      vinn = u_model.vcm - 0.5 * inputs[index];
      #1;
      u_model.hold_input();
      early = u_model.held_difference();
      #(hold);
      $fwrite(handle, "%.12e %.12e\n", early, u_model.held_difference());
    end
    $fclose(handle);
  endtask

  // CONVERSIONS
  int  codes[$];
  int  expected[$];
  int  mismatches = 0;
  int  next_input = 0;

  // The input of a conversion is applied when its tracking starts. Its code comes
  // out with the VALID of the same conversion, before the next one is sampled.
  always @(posedge track)
    if (next_input < inputs.size()) begin
      vinp = u_model.vcm + 0.5 * inputs[next_input];
      vinn = u_model.vcm - 0.5 * inputs[next_input];
      next_input++;
    end

  always @(u_model.converted) expected.push_back(u_model.decided);

  always @(negedge clk)
    if (rst_n && valid && codes.size() < inputs.size()) begin
      codes.push_back(dout);
      if (expected.size() == 0 || expected.pop_front() != dout) mismatches++;
    end

  initial begin : run
    string levels_path;
    string inputs_path;
    string codes_path;
    string held_path;
    real hold;
    int draws;
    int handle;
    int slow_mode;

    #1;
    if ($value$plusargs("levels=%s", levels_path)) begin
      if (!$value$plusargs("draws=%d", draws)) draws = 0;
      write_levels(levels_path, draws);
      $finish;
    end

    if ($value$plusargs("held=%s", held_path)) begin
      if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("hold=%f", hold))
        $fatal(1, "model_tb: +held=FILE needs +inputs=FILE and +hold=NS");
      if (!(hold >= 0.0)) $fatal(1, "model_tb: hold time %g ns", hold);
      read_inputs(inputs_path);
      // TRACK leaves X on the first clock edges of the reset, which samples too.
      repeat (3) @(posedge clk);
      if (track !== 1'b0) $fatal(1, "model_tb: TRACK is not low in reset");
      write_held(held_path, hold);
      $finish;
    end

    if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path))
      $fatal(1, "model_tb: give +levels=FILE, +held=FILE, or +inputs=FILE and +codes=FILE");
    if (!$value$plusargs("slow=%d", slow_mode)) slow_mode = 0;
    slow = slow_mode[0];
    read_inputs(inputs_path);

    repeat (3) @(posedge clk);
    #4.0 rst_n = 1'b1;
    // a stalled logic must end the run
    for (int cycle = 0; codes.size() < inputs.size(); cycle++) begin
      if (cycle > 70 * (inputs.size() + 2)) $fatal(1, "model_tb: %0d of %0d codes", codes.size(), inputs.size());
      @(posedge clk);
    end

    handle = $fopen(codes_path, "w");
    if (handle == 0) $fatal(1, "model_tb: cannot write %s", codes_path);
    foreach (codes[index]) $fwrite(handle, "%0d\n", codes[index]);
    $fclose(handle);
    if (mismatches) $fatal(1, "model_tb: %0d codes differ from the model's own decisions", mismatches);
    $finish;
  end

endmodule
