`timescale 1ns/1ps
module logic_tb;

  localparam real PERIOD = 16.666;       // 60 MHz at the 1 ps step
  localparam real SLACK = 0.01;          // ns
  localparam real GUARD = 1.0;           // ns, least distance from a comparator clock edge to a track edge
  localparam real VCM = 0.5;
  localparam real VREF = 1.0;
  localparam int  FAST_CYCLES = 12;
  localparam int  SLOW_CYCLES = 60;
  localparam int  CYCLE_LIMIT = 30000;
  localparam int  RANDOM_INPUTS = 16;
  localparam int  PRINT_LIMIT = 40;
  localparam int  SLOW_LATENCY = 3;      // first CLK rise after a SLOW change that can start a conversion at the new pace

  logic       clk = 1'b0;
  logic       rst_n;
  logic       slow = 1'b0;
  wire        cmp_p;
  wire        track;
  wire        cmp_clk;
  wire  [8:0] dac_up;
  wire  [8:0] dac_dn;
  wire  [9:0] dout;
  wire        valid;
  real        vinp = VCM;
  real        vinn = VCM;
  bit         armed = 1'b0;              // set at the first release of RST_N

  sar_logic dut (.*);

  sar_adc_model adc (
    .vinp(vinp), .vinn(vinn), .track(track), .cmp_clk(cmp_clk),
    .dac_up(dac_up), .dac_dn(dac_dn), .cmp_p(cmp_p)
  );

  always #(PERIOD / 2) clk = !clk;

  // FIGURES
  int failures = 0;
  int reset_unknowns = 0;
  int codes_checked = 0;
  int steady_fast = 0;
  int steady_slow = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL at %0.3f ns: %s", $realtime, message);
    if (failures == PRINT_LIMIT) $display("further failures are counted, not printed");
  endtask

  task automatic finish_run;
    $display("%0d codes checked, %0d steady fast and %0d steady slow conversions", codes_checked, steady_fast, steady_slow);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  endtask

  function automatic bit near(input real value, input real target);
    return (value > target - SLACK) && (value < target + SLACK);
  endfunction

  // CLK WATCHDOG
  int      cycles = 0;                   // CLK rises so far
  realtime clk_rise = -1.0e9;

  always @(posedge clk) begin
    cycles++;
    clk_rise = $realtime;
    if (cycles == CYCLE_LIMIT) begin
      fail($sformatf("timeout after %0d CLK cycles", CYCLE_LIMIT));
      finish_run();
    end
  end

  // INPUT CASES
  real inputs[$];
  int  case_inputs = 0;

  function automatic bit blank(input string line);
    byte character;
    for (int i = 0; i < line.len(); i++) begin
      character = line[i];
      if (character != " " && character != "\t" && character != "\n" && character != "\r") return 1'b0;
    end
    return 1'b1;
  endfunction

  task automatic read_inputs(input string path, output bit ok);
    int    handle;
    int    line_number = 0;
    int    items;
    real   value;
    string line;
    string rest;
    ok = 1'b0;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      fail({"cannot read ", path});
      return;
    end
    while ($fgets(line, handle) > 0) begin
      line_number++;
      if (blank(line)) continue;
      items = $sscanf(line, "%f %s", value, rest);
      if (items == 1) inputs.push_back(value);
      else begin
        fail($sformatf("%s line %0d is not one voltage", path, line_number));
        $fclose(handle);
        return;
      end
    end
    $fclose(handle);
    if (inputs.size() == 0) begin
      fail({"no input in ", path});
      return;
    end
    ok = 1'b1;
  endtask

  // EXPECTED CODE
  // The model's own decision sequence with noise off: bit j is set when the held
  // difference lies above the transition that bit j decides.
  function automatic int expected_code(input real held);
    int code = 0;
    for (int position = 9; position >= 0; position--)
      if (held > adc.transition(code | (1 << position))) code |= 1 << position;
    return code;
  endfunction

  // SAMPLES IN FLIGHT
  // A conversion's code must come out before the next conversion holds its input,
  // so at most one sample waits for its VALID.
  real samples[$];
  int  sample_codes[$];
  int  sample_inputs[$];
  int  sample_modes[$];                  // expected pace, 1 for slow
  int  next_input = 0;
  int  input_applied = -1;
  int  mode_at_rise = -1;
  bit  covered_fast[];
  bit  covered_slow[];

  always @(negedge track)
    if (rst_n === 1'b1) begin
      if (samples.size() != 0) begin
        fail($sformatf("no VALID for the conversion that held %0.6f V", samples[0]));
        samples.delete();
        sample_codes.delete();
        sample_inputs.delete();
        sample_modes.delete();
      end
      samples.push_back(vinp - vinn);
      sample_codes.push_back(expected_code(vinp - vinn));
      sample_inputs.push_back(input_applied);
      sample_modes.push_back(mode_at_rise);
    end

  // CODE CHECK
  int  valids = 0;
  bit  valid_before = 1'b0;

  task automatic take_code;
    real held;
    int  code;
    int  index;
    int  mode;
    valids++;
    check_valid_timing();
    if (samples.size() != 1) begin
      fail($sformatf("VALID with %0d held inputs waiting", samples.size()));
      if (samples.size() == 0) return;
    end
    held = samples.pop_front();
    code = sample_codes.pop_front();
    index = sample_inputs.pop_front();
    mode = sample_modes.pop_front();
    codes_checked++;
    if (dout !== code) fail($sformatf("code %0d for %0.6f V, expected %0d", dout, held, code));
    else if (held <= -VREF && dout !== 10'd0) fail($sformatf("code %0d below full scale, %0.6f V", dout, held));
    else if (held >= VREF && dout !== 10'd1023) fail($sformatf("code %0d above full scale, %0.6f V", dout, held));
    else if (index >= 0 && index < case_inputs) begin
      if (mode == 0) covered_fast[index] = 1'b1;
      if (mode == 1) covered_slow[index] = 1'b1;
    end
  endtask

  always @(negedge clk)
    if (rst_n === 1'b1) begin
      if (valid === 1'b1 && !valid_before) take_code();
      valid_before = (valid === 1'b1);
    end

  // VALID TIMING
  // VALID must rise one CLK period after the tenth comparator pulse, and DOUT may
  // change only from that pulse to the VALID rise. The check runs at the CLK fall
  // after the rise, so that the order of same-step events does not matter.
  realtime valid_rise = 0.0;
  realtime tenth_pulse = -1.0e9;
  realtime dout_changes[$];

  always @(posedge valid) valid_rise = $realtime;

  always @(dout)
    if (armed && rst_n === 1'b1) dout_changes.push_back($realtime);

  task automatic check_valid_timing;
    if (tenth_pulse < 0.0)
      fail("VALID without a tenth comparator pulse");
    else if (!near(valid_rise - tenth_pulse, PERIOD))
      fail($sformatf("VALID rose %0.3f ns after the tenth comparator pulse", valid_rise - tenth_pulse));
    foreach (dout_changes[n])
      if (dout_changes[n] < tenth_pulse - SLACK || dout_changes[n] > valid_rise - SLACK)
        fail($sformatf("DOUT changed %0.3f ns after the tenth comparator pulse, VALID rose after %0.3f ns",
                       dout_changes[n] - tenth_pulse, valid_rise - tenth_pulse));
    dout_changes.delete();
    tenth_pulse = -1.0e9;
  endtask

  always @(negedge valid)
    if (rst_n === 1'b1 && !near($realtime - valid_rise, PERIOD))
      fail($sformatf("VALID lasted %0.3f ns, slow %b", $realtime - valid_rise, slow));

  always @(dout)
    if (armed && rst_n === 1'b1 && valid === 1'b1) fail("DOUT changed while VALID");

  // UNKNOWN OUTPUTS
  function automatic int unknown_bits();
    logic [30:0] outputs;
    int count = 0;
    outputs = {track, cmp_clk, dac_up, dac_dn, dout, valid};
    for (int i = 0; i < 31; i++)
      if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  always @(track, cmp_clk, dac_up, dac_dn, dout, valid)
    if (armed && rst_n === 1'b1 && unknown_bits() > 0)
      fail($sformatf("unknown output: track %b cmp_clk %b up %b dn %b dout %b valid %b",
                     track, cmp_clk, dac_up, dac_dn, dout, valid));

  // TRACKING AND DAC
  realtime track_edge = -1.0e9;
  realtime cmp_edge = -1.0e9;

  always @(cmp_clk) begin
    cmp_edge = $realtime;
    if (armed && track !== 1'b0) fail("comparator clock edge while tracking");
    if (armed && $realtime - track_edge < GUARD) fail("comparator clock edge at a track edge");
  end

  always @(track) begin
    track_edge = $realtime;
    if (armed && $realtime - cmp_edge < GUARD) fail("track edge at a comparator clock edge");
  end

  always @(track, dac_up, dac_dn) if (armed) begin
    if (track === 1'b1 && (dac_up !== '0 || dac_dn !== '0)) fail("DAC off VCM while tracking");
    if (|(dac_up & dac_dn)) fail($sformatf("DAC groups driven up and down, %b", dac_up & dac_dn));
  end

  // COMPARATOR DECISION TIME
  realtime cmp_rise = 0.0;
  realtime slowest_decision = 0.0;

  always @(posedge cmp_clk) cmp_rise = $realtime;

  always @(cmp_p)
    if (armed && $realtime - cmp_rise > slowest_decision) slowest_decision = $realtime - cmp_rise;

  // SLOW LATENCY
  // SLOW passes two flops on CLK and is taken at the rise that starts a conversion
  // (its track rise). Counting the CLK rises after a SLOW change from 1, a
  // conversion that starts at rise k runs at the new pace when k >= SLOW_LATENCY
  // and at the old pace otherwise.
  realtime slow_changed = -1.0e9;
  int      change_rise = -1000;          // CLK rises before the last SLOW change
  bit      slow_after_change = 1'b0;
  bit      start_pending = 1'b0;
  realtime start_time = 0.0;
  int      start_distance = 0;           // CLK rises from the last SLOW change to the track rise
  int      expected_mode = -1;
  bit      distances_seen[0:1][1:SLOW_LATENCY];

  // A SLOW change in the same time step as a CLK rise would leave the edge count
  // to the simulator's event order, so the stimulus must keep them apart.
  always @(posedge clk)
    if ($realtime - slow_changed < SLACK) fail("SLOW changed at a CLK rise");

  always @(slow) begin
    if ($realtime - clk_rise < SLACK) fail("SLOW changed at a CLK rise");
    if (cycles - change_rise < SLOW_LATENCY) fail("SLOW changed again before the last change was taken");
    slow_changed = $realtime;
    change_rise = cycles;
    slow_after_change = slow;
  end

  // The track rise shares its time step with the CLK rise that starts the
  // conversion, so the rise count is read at the following CLK fall.
  always @(posedge track)
    if (rst_n === 1'b1) begin
      start_pending = 1'b1;
      start_time = $realtime;
    end

  always @(negedge clk)
    if (start_pending) begin
      start_pending = 1'b0;
      if (!near(start_time, clk_rise)) fail($sformatf("track rose %0.3f ns after a CLK rise", start_time - clk_rise));
      start_distance = cycles - change_rise;
      expected_mode = (start_distance >= SLOW_LATENCY) ? slow_after_change : !slow_after_change;
      mode_at_rise = expected_mode;
      if (start_distance >= 1 && start_distance <= SLOW_LATENCY) distances_seen[slow_after_change][start_distance] = 1'b1;
    end

  // CONVERSION PACE
  // The pace of a conversion is read from its comparator pulses. A slow conversion
  // after a fast one or a reset starts with a cycle 0 of 1 to 5 CLK cycles, as the
  // divider runs on; the lengths seen after fast conversions are kept for coverage.
  bit      open = 1'b0;
  int      previous_mode = -1;
  realtime track_rise = 0.0;
  realtime track_fall = 0.0;
  realtime pulses[$];
  bit      leads_seen[1:5];

  always @(posedge cmp_clk)
    if (rst_n === 1'b1 && open) begin
      pulses.push_back($realtime);
      if (pulses.size() == 10) tenth_pulse = $realtime;
    end

  always @(negedge track)
    if (rst_n === 1'b1) track_fall = $realtime;

  always @(posedge track)
    if (rst_n === 1'b1) begin
      if (open) close_conversion();
      open = 1'b1;
      track_rise = $realtime;
      pulses.delete();
      vinp = VCM + 0.5 * inputs[next_input % inputs.size()];
      vinn = VCM - 0.5 * inputs[next_input % inputs.size()];
      input_applied = next_input % inputs.size();
      next_input++;
    end

  task automatic close_conversion;
    realtime spacing;
    realtime width;
    realtime length;
    int      mode;
    int      lead;
    width = track_fall - track_rise;
    length = $realtime - track_rise;
    if (pulses.size() != 10) begin
      fail($sformatf("%0d comparator pulses in a conversion", pulses.size()));
      previous_mode = -1;
      return;
    end

    spacing = pulses[1] - pulses[0];
    if (near(spacing, PERIOD))          mode = 0;
    else if (near(spacing, 5 * PERIOD)) mode = 1;
    else begin
      fail($sformatf("comparator pulses %0.3f ns apart", spacing));
      previous_mode = -1;
      return;
    end
    for (int n = 2; n < 10; n++)
      if (!near(pulses[n] - pulses[n - 1], spacing)) begin
        fail($sformatf("comparator pace changed inside a conversion, pulse %0d after %0.3f ns",
                       n, pulses[n] - pulses[n - 1]));
        previous_mode = -1;
        return;
      end

    if (mode != expected_mode)
      fail($sformatf("conversion at slow pace %0d, started %0d CLK rises after SLOW changed to %b",
                     mode, start_distance, slow_after_change));

    if (mode == 0) begin
      if (!near(width, 1.5 * PERIOD)) fail($sformatf("fast track lasted %0.3f ns", width));
      if (!near(length, FAST_CYCLES * PERIOD)) fail($sformatf("fast conversion took %0.3f ns", length));
      if (previous_mode == 0) steady_fast++;
    end else begin
      lead = $rtoi(width / PERIOD);
      if (!near(width, (lead + 0.5) * PERIOD) || lead < 1 || lead > 5)
        fail($sformatf("slow track lasted %0.3f ns", width));
      else if (previous_mode == 1 && lead != 5)
        fail($sformatf("slow track lasted %0.3f ns after a slow conversion", width));
      else if (!near(length, (SLOW_CYCLES - 5 + lead) * PERIOD))
        fail($sformatf("slow conversion took %0.3f ns, track %0.3f ns", length, width));
      else if (previous_mode == 0)
        leads_seen[lead] = 1'b1;
      if (previous_mode == 1) steady_slow++;
    end
    previous_mode = mode;
  endtask

  // WAITS
  task automatic wait_conversions(input int count);
    int start = valids;
    int limit = count * (SLOW_CYCLES + 5) + 10;
    for (int cycle = 0; valids < start + count; cycle++) begin
      if (cycle == limit) begin
        fail($sformatf("timeout, %0d of %0d VALIDs in %0d CLK cycles", valids - start, count, limit));
        return;
      end
      @(posedge clk);
    end
  endtask

  task automatic wait_pulse(input int count);
    do begin
      @(posedge cmp_clk);
      #0.1;
    end while (pulses.size() != count);
  endtask

  // RESET
  // Reset values are checked from the first CLK edge in reset on: a comparator
  // pulse that is high when RST_N falls ends with its CLK phase.
  task automatic check_reset(input string when, input bit values);
    int count;
    count = unknown_bits();
    reset_unknowns += count;
    if (count > 0)
      $display("UNKNOWN at %0.3f ns, %s: %0d output bits, track %b cmp_clk %b up %b dn %b dout %b valid %b",
               $realtime, when, count, track, cmp_clk, dac_up, dac_dn, dout, valid);
    else if (values && (track || cmp_clk || dac_up != '0 || dac_dn != '0 || dout != '0 || valid))
      fail($sformatf("%s: outputs not at reset values", when));
  endtask

  task automatic release_reset(input string when);
    int start = valids;
    int limit = (slow ? SLOW_CYCLES : FAST_CYCLES) + 6;
    @(posedge clk);
    #5.2 rst_n = 1'b1;
    armed = 1'b1;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge clk);
      if (cycle < 4) #1.0 check_reset({"after ", when}, 1'b0);
      if (valids > start) return;
    end
    fail($sformatf("no VALID within %0d CLK cycles of the release after %s", limit, when));
  endtask

  task automatic reset_for(input int count, input string when);
    rst_n = 1'b0;
    open = 1'b0;
    previous_mode = -1;
    start_pending = 1'b0;
    expected_mode = -1;
    tenth_pulse = -1.0e9;
    dout_changes.delete();
    samples.delete();
    sample_codes.delete();
    sample_inputs.delete();
    sample_modes.delete();
    valid_before = 1'b0;
    #1.0 check_reset(when, 1'b0);
    repeat (count) begin
      @(posedge clk);
      #1.0 check_reset(when, 1'b1);
    end
    release_reset(when);
  endtask

  // STIMULUS
  initial begin : run
    string path;
    bit    ok;
    int    seed;
    real   decision_delay;
    rst_n = 1'b0;
    seed = 11;

    if (!$value$plusargs("inputs=%s", path)) path = "tests/cases/logic_inputs.txt";
    read_inputs(path, ok);
    if (!ok) finish_run();
    case_inputs = inputs.size();
    covered_fast = new[case_inputs];
    covered_slow = new[case_inputs];
    for (int n = 0; n < RANDOM_INPUTS; n++)
      inputs.push_back((real'($unsigned($random(seed)) % 1024) - 511.5) * 2.0 * VREF / 1024.0);

    // power-up reset, fast
    repeat (4) begin
      @(posedge clk);
      #1.0 check_reset("power-up reset", 1'b1);
    end
    release_reset("power-up reset");
    wait_conversions(inputs.size());

    // steady slow
    #7.7 slow = 1'b1;
    wait_conversions(inputs.size() + 2);

    // SLOW changes in the middle of a conversion at every divider phase
    for (int phase = 0; phase < 5; phase++) begin
      wait_pulse(5);
      repeat (phase) @(posedge clk);
      #3.3 slow = 1'b0;
      wait_conversions(2 + phase);
      wait_pulse(5);
      #3.3 slow = 1'b1;
      wait_conversions(3);
    end

    // SLOW changes 5 to 1 CLK rises before a slow boundary and 1 to 5 before a fast one
    for (int phase = 0; phase < 5; phase++) begin
      wait_pulse(10);
      repeat (phase) @(posedge clk);
      #2.1 slow = 1'b0;
      wait_conversions(3);
      wait_pulse(10 - phase);
      #2.1 slow = 1'b1;
      wait_conversions(3);
    end

    // SLOW changes while tracking and at other pulses
    for (int pulse = 1; pulse <= 10; pulse += 3) begin
      wait_pulse(pulse);
      #2.9 slow = !slow;
      wait_conversions(2);
    end
    repeat (2) begin
      @(posedge track);
      #4.4 slow = !slow;
      wait_conversions(3);
    end

    // reset in a slow conversion
    #3.0 slow = 1'b1;
    wait_conversions(3);
    wait_pulse(3);
    #6.0 reset_for(3, "reset in a slow conversion");
    wait_conversions(2);

    // reset in a fast conversion
    #3.0 slow = 1'b0;
    wait_conversions(3);
    wait_pulse(6);
    #3.1 reset_for(2, "reset in a fast conversion");
    wait_conversions(2);

    // reset while tracking
    @(posedge track);
    #12.0 reset_for(1, "reset while tracking");
    wait_conversions(3);

    // COVERAGE
    // A decision time given to the model must show at cmp_p, or the run did not
    // test the comparator it names.
    $display("slowest comparator decision %0.3f ns", slowest_decision);
    if ($value$plusargs("decision_delay=%f", decision_delay) && !near(slowest_decision, decision_delay))
      fail($sformatf("comparator decisions took up to %0.3f ns, not %0.3f ns", slowest_decision, decision_delay));
    for (int lead = 1; lead <= 5; lead++)
      if (!leads_seen[lead]) fail($sformatf("no fast-to-slow change met the divider %0d cycles before its tick", lead));
    for (int level = 0; level <= 1; level++)
      for (int distance = 1; distance <= SLOW_LATENCY; distance++)
        if (!distances_seen[level][distance])
          fail($sformatf("no conversion started %0d CLK rises after SLOW changed to %0d", distance, level));
    for (int n = 0; n < case_inputs; n++) begin
      if (!covered_fast[n]) fail($sformatf("case input %0.6f V has no correct code in fast mode", inputs[n]));
      if (!covered_slow[n]) fail($sformatf("case input %0.6f V has no correct code in slow mode", inputs[n]));
    end
    if (steady_fast < case_inputs) fail($sformatf("only %0d steady fast conversions", steady_fast));
    if (steady_slow < case_inputs) fail($sformatf("only %0d steady slow conversions", steady_slow));
    finish_run();
  end

endmodule
