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
  localparam int  PD_LATENCY = 3;        // first CLK rise after a PD change at which the sequencer acts on it

  logic       clk = 1'b0;
  logic       rst_n;
  logic       slow = 1'b0;
  logic       pd = 1'b0;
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

  // POWER-DOWN STATE
  // The bench's own account of PD, worked out from the pins: parked is set from
  // the CLK rise at which a conversion ends with PD taken until the logic starts
  // again.
  bit      pd_levels[$];                 // PD at the last PD_LATENCY CLK rises
  bit      pd_used = 1'b0;               // PD as the sequencer takes it at this rise
  bit      pd_used_seen = 1'b0;          // PD taken at some rise of the open conversion
  bit      parked = 1'b0;
  int      park_rise = 0;
  realtime park_time = -1.0e9;
  realtime quiet_time = -1.0e9;          // from here on in a rest, no gated clock rises
  bit      park_checked = 1'b1;          // the VALID of the conversion before PD was looked for
  int      restart_rise_min = 0;         // earliest CLK rise that can start the logic again
  realtime restart_time = -1.0e9;        // CLK rise at which the logic must start again
  bit      restart_pending = 1'b0;
  bit      resumed = 1'b0;               // the open conversion is the first after PD
  bit      first_after_pd = 1'b0;        // the next VALID is the first after PD
  realtime pd_fall = -1.0e9;
  realtime restart_fall = -1.0e9;        // PD fall before the last start after PD
  realtime end_time = -1.0e9;            // CLK rise that ends the open conversion
  int      start_rise = 0;               // CLK rise that started the open conversion
  bit      pd_rise_pending = 1'b0;
  int      pd_rise_cycles = 0;
  realtime pd_changed = -1.0e9;
  bit      pd_offsets_fast[0:11];        // CLK rises from a fast conversion's start to a PD rise
  bit      pd_offsets_slow[0:59];        // the same for a slow conversion after a slow one
  bit      pd_parks[0:1];                // rests in PD after a fast and a slow conversion with its VALID
  bit      pd_first_codes[0:1];          // right first codes after PD, fast and slow
  bit      pd_leads_seen[1:5];           // cycle 0 lengths of slow conversions that start after PD
  bit      pd_slow_seen[0:1];            // starts after PD at the pace SLOW took in PD
  int      pd_rests = 0;
  int      pd_quick = 0;                 // rests in PD of a single CLK rise
  int      pd_untaken = 0;               // PD pulses that ended before the conversion did
  bit      reset_pd_seen[0:1][0:1];      // resets by rest in PD at RST_N fall and PD at its rise

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL at %0.3f ns: %s", $realtime, message);
    if (failures == PRINT_LIMIT) $display("further failures are counted, not printed");
  endtask

  task automatic finish_run;
    $display("%0d codes checked, %0d steady fast and %0d steady slow conversions", codes_checked, steady_fast, steady_slow);
    $display("%0d rests in PD, %0d of a single CLK rise, %0d PD pulses not taken", pd_rests, pd_quick, pd_untaken);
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
    pd_at_rise();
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
  realtime sample_times[$];
  int  next_input = 0;
  int  input_applied = -1;
  int  mode_at_rise = -1;
  bit  covered_fast[];
  bit  covered_slow[];

  always @(negedge track)
    if (rst_n === 1'b1) begin
      if (samples.size() != 0) begin
        fail($sformatf("no VALID for the conversion that held %0.6f V", samples[0]));
        drop_samples();
      end
      samples.push_back(vinp - vinn);
      sample_codes.push_back(expected_code(vinp - vinn));
      sample_inputs.push_back(input_applied);
      sample_modes.push_back(mode_at_rise);
      sample_times.push_back($realtime);
    end

  task automatic drop_samples;
    samples.delete();
    sample_codes.delete();
    sample_inputs.delete();
    sample_modes.delete();
    sample_times.delete();
  endtask

  // CODE CHECK
  int  valids = 0;
  bit  valid_before = 1'b0;

  task automatic take_code;
    real     held;
    int      code;
    int      index;
    int      mode;
    realtime taken;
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
    taken = sample_times.pop_front();
    codes_checked++;
    if (first_after_pd) begin
      first_after_pd = 1'b0;
      if (taken < restart_fall)
        fail($sformatf("first VALID after PD carries a sample held %0.3f ns before PD fell", restart_fall - taken));
      else if (dout === code && mode >= 0)
        pd_first_codes[mode] = 1'b1;
    end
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

  always @(negedge clk) begin
    if (start_pending) begin
      start_pending = 1'b0;
      if (!near(start_time, clk_rise)) fail($sformatf("track rose %0.3f ns after a CLK rise", start_time - clk_rise));
      start_distance = cycles - change_rise;
      expected_mode = (start_distance >= SLOW_LATENCY) ? slow_after_change : !slow_after_change;
      mode_at_rise = expected_mode;
      start_rise = cycles;
      if (start_distance >= 1 && start_distance <= SLOW_LATENCY) distances_seen[slow_after_change][start_distance] = 1'b1;
      if (restart_pending) begin
        restart_pending = 1'b0;
        if (change_rise > park_rise && expected_mode >= 0) pd_slow_seen[expected_mode] = 1'b1;
      end
    end
    if (pd_rise_pending) take_pd_rise();
    if (parked && rst_n === 1'b1) watch_parked();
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
      if (pulses.size() == 10) begin
        tenth_pulse = $realtime;
        if (near(pulses[1] - pulses[0], PERIOD))          end_time = $realtime + PERIOD;
        else if (near(pulses[1] - pulses[0], 5 * PERIOD)) end_time = $realtime + 5 * PERIOD;
      end
    end

  always @(negedge track)
    if (rst_n === 1'b1) track_fall = $realtime;

  always @(posedge track)
    if (rst_n === 1'b1) begin
      if (open) close_conversion();
      resumed = parked;
      if (parked) restart();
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
      else if (resumed)
        pd_leads_seen[lead] = 1'b1;
      if (previous_mode == 1) steady_slow++;
    end
    previous_mode = mode;
  endtask

  // POWER-DOWN
  // PD passes two flops on CLK, so at each CLK rise the sequencer takes PD as it
  // was PD_LATENCY - 1 rises before. A conversion ends at the rise one CLK period
  // after its tenth comparator pulse when fast and five when slow. With PD taken
  // at that rise the logic rests, after the VALID of that conversion: TRACK, VALID,
  // the comparator clock and every DAC request stay low and DOUT holds, until the
  // first rise that takes PD low starts a conversion as after a reset release.
  task automatic pd_at_rise;
    pd_levels.push_back(pd);
    if (pd_levels.size() > PD_LATENCY) pd_levels.delete(0);
    pd_used = (pd_levels.size() == PD_LATENCY) && pd_levels[0];
    if (rst_n !== 1'b1) return;
    if (open && pd_used) pd_used_seen = 1'b1;
    if (open && near($realtime, end_time)) begin
      end_time = -1.0e9;
      if (pd_used) begin
        close_conversion();
        open = 1'b0;
        parked = 1'b1;
        park_rise = cycles;
        park_time = $realtime;
        quiet_time = $realtime + PERIOD + SLACK;
        park_checked = 1'b0;
        restart_time = -1.0e9;
        restart_rise_min = cycles + 1;
        pd_rests++;
      end else if (pd_used_seen)
        pd_untaken++;
      pd_used_seen = 1'b0;
    end
    if (parked && !pd_used && restart_time < 0.0 && cycles >= restart_rise_min) restart_time = $realtime;
  endtask

  task automatic restart;
    if (restart_time < 0.0 || !near($realtime, restart_time))
      fail($sformatf("TRACK rose in PD, %0.3f ns after the rest began", $realtime - park_time));
    else begin
      restart_pending = 1'b1;
      first_after_pd = 1'b1;
      restart_fall = pd_fall;
      if (near($realtime, park_time + PERIOD)) pd_quick++;
    end
    parked = 1'b0;
    previous_mode = -1;
  endtask

  task automatic check_parked;
    if (track !== 1'b0 && !near($realtime, restart_time)) fail("TRACK high in PD");
    if (cmp_clk !== 1'b0) fail("comparator clock high in PD");
    if (dac_up !== '0 || dac_dn !== '0) fail($sformatf("DAC requests up %b dn %b in PD", dac_up, dac_dn));
    if (valid !== 1'b0 && !near($realtime, park_time) && !near(valid_rise, park_time)) fail("VALID high in PD");
  endtask

  always @(track, cmp_clk, dac_up, dac_dn, valid)
    if (parked && rst_n === 1'b1) check_parked();

  always @(dout)
    if (parked && rst_n === 1'b1 && $realtime > park_time + SLACK) fail("DOUT changed in PD");

  // The run gate and the gate of the divider and VALID stop after the CLK rise
  // that clears VALID, and stay shut until the rise that starts the logic again.
  // They are the logic's own kit cells, so both views name them alike.
  always @(posedge dut.u_run_gate.GCLK)
    if (parked && rst_n === 1'b1 && $realtime > quiet_time && !near($realtime, restart_time))
      fail("run gate open in PD");

  always @(posedge dut.u_free_gate.GCLK)
    if (parked && rst_n === 1'b1 && $realtime > quiet_time && !near($realtime, restart_time))
      fail("divider and VALID clocked in PD");

  // Run at each CLK fall of a rest: the conversion before PD must have had its
  // VALID by the fall after the rest began, and the logic must start again at the
  // rise found by pd_at_rise.
  task automatic watch_parked;
    check_parked();
    if (!park_checked && $realtime > park_time + PERIOD) begin
      park_checked = 1'b1;
      if (samples.size() != 0) begin
        fail($sformatf("no VALID for the conversion that held %0.6f V before PD", samples[0]));
        drop_samples();
      end else if (previous_mode >= 0)
        pd_parks[previous_mode] = 1'b1;
    end
    if (restart_time >= 0.0 && $realtime > restart_time + SLACK) begin
      fail($sformatf("no TRACK rise at the CLK rise %0.3f ns after PD fell", restart_time - pd_fall));
      parked = 1'b0;
    end
  endtask

  // As with SLOW, a PD change must keep apart from the CLK rises.
  always @(pd) begin
    if ($realtime - clk_rise < SLACK) fail("PD changed at a CLK rise");
    pd_changed = $realtime;
    if (pd === 1'b0) pd_fall = $realtime;
    if (pd === 1'b1 && rst_n === 1'b1 && open) begin
      pd_rise_pending = 1'b1;
      pd_rise_cycles = cycles;
    end
  end

  always @(posedge clk)
    if ($realtime - pd_changed < SLACK) fail("PD changed at a CLK rise");

  // Coverage of PD rises by CLK rises from the start of the open conversion, taken
  // at the CLK fall, after the start of a conversion in the same cycle is known.
  // previous_mode holds the pace of the conversion before the open one.
  task automatic take_pd_rise;
    int offset;
    pd_rise_pending = 1'b0;
    offset = pd_rise_cycles - start_rise;
    if (!open || expected_mode < 0 || offset < 0) return;
    if (expected_mode == 0 && offset < FAST_CYCLES) pd_offsets_fast[offset] = 1'b1;
    if (expected_mode == 1 && previous_mode == 1 && offset < SLOW_CYCLES) pd_offsets_slow[offset] = 1'b1;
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

  task automatic wait_parked;
    for (int cycle = 0; !parked; cycle++) begin
      if (cycle == 2 * SLOW_CYCLES + 10) begin
        fail("timeout, the logic did not rest in PD");
        return;
      end
      @(posedge clk);
    end
  endtask

  // PD rises `offset` CLK rises after the next conversion starts. The logic rests
  // for `rest` CLK rises, SLOW is set to `level` and kept for `rest` more, and PD
  // falls; the task ends with the first VALID after PD.
  task automatic pd_episode(input int offset, input int rest, input bit level);
    @(posedge track);
    repeat (offset) @(posedge clk);
    #4.1 pd = 1'b1;
    wait_parked();
    repeat (rest) @(posedge clk);
    if (slow != level) begin
      #2.5 slow = level;
      repeat (rest) @(posedge clk);
    end
    #6.3 pd = 1'b0;
    wait_conversions(1);
  endtask

  // PD high across one CLK rise, `offset` CLK rises after the next conversion starts.
  task automatic pd_pulse(input int offset);
    @(posedge track);
    repeat (offset) @(posedge clk);
    #4.1 pd = 1'b1;
    @(posedge clk);
    #4.1 pd = 1'b0;
    wait_conversions(2);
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

  task automatic clear_for_reset;
    open = 1'b0;
    previous_mode = -1;
    start_pending = 1'b0;
    expected_mode = -1;
    tenth_pulse = -1.0e9;
    dout_changes.delete();
    drop_samples();
    valid_before = 1'b0;
    parked = 1'b0;
    park_checked = 1'b1;
    end_time = -1.0e9;
    pd_used_seen = 1'b0;
    restart_pending = 1'b0;
    first_after_pd = 1'b0;
    resumed = 1'b0;
  endtask

  task automatic reset_for(input int count, input string when);
    rst_n = 1'b0;
    clear_for_reset();
    #1.0 check_reset(when, 1'b0);
    repeat (count) begin
      @(posedge clk);
      #1.0 check_reset(when, 1'b1);
    end
    release_reset(when);
  endtask

  // A release with PD high leaves the logic resting in IDLE. The release pipe
  // takes the next two CLK rises through the run gate, and the first edge that
  // can start a conversion is the third.
  task automatic release_in_pd(input string when);
    @(posedge clk);
    #5.2 rst_n = 1'b1;
    armed = 1'b1;
    parked = 1'b1;
    park_rise = cycles;
    park_time = $realtime;
    quiet_time = $realtime + 2 * PERIOD;
    park_checked = 1'b1;
    restart_time = -1.0e9;
    restart_rise_min = cycles + 3;
    for (int cycle = 0; cycle < 4; cycle++) begin
      @(posedge clk);
      #1.0 check_reset({"after ", when}, 1'b0);
    end
  endtask

  // RST_N falls now, PD is set to `level` in the reset, and RST_N rises.
  task automatic reset_with_pd(input bit level, input string when);
    bit was_parked;
    was_parked = parked;
    rst_n = 1'b0;
    clear_for_reset();
    #1.0 check_reset(when, 1'b0);
    @(posedge clk);
    #1.0 check_reset(when, 1'b1);
    #2.4 pd = level;
    repeat (2) begin
      @(posedge clk);
      #1.0 check_reset(when, 1'b1);
    end
    reset_pd_seen[was_parked][level] = 1'b1;
    if (level) release_in_pd(when);
    else       release_reset(when);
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

    // PD at every CLK cycle of a fast conversion. Every other rest sets SLOW, so
    // that the first conversion after PD runs slow from the divider phase that
    // the rest froze; the fast runs between them vary in length so that the
    // rests meet every phase.
    for (int n = 0; n < 5 * FAST_CYCLES; n++) begin
      pd_episode(n % FAST_CYCLES, 2 + n % 3, n % 2);
      if (slow) begin
        #3.4 slow = 1'b0;
        wait_conversions(2 + n % 5);
      end
    end

    // PD at every CLK cycle of a slow conversion after a slow one, which is every
    // cycle at every divider phase. Every third rest sets the fast pace.
    #3.0 slow = 1'b1;
    wait_conversions(3);
    for (int n = 0; n < SLOW_CYCLES; n++) begin
      pd_episode(n, 2 + n % 3, n % 3 != 2);
      if (!slow) begin
        #3.4 slow = 1'b1;
        wait_conversions(2);
      end
    end

    // PD across one CLK rise, at every cycle in both modes
    for (int n = 0; n < SLOW_CYCLES; n += 4) pd_pulse(n);
    #3.0 slow = 1'b0;
    wait_conversions(3);
    for (int n = 0; n < FAST_CYCLES; n++) pd_pulse(n);

    // reset in PD, released in PD, and SLOW changed before PD falls
    pd_episode(5, 3, 1'b0);
    @(posedge track);
    repeat (4) @(posedge clk);
    #4.1 pd = 1'b1;
    wait_parked();
    repeat (3) @(posedge clk);
    #3.0 reset_with_pd(1'b1, "reset in PD");
    repeat (4) @(posedge clk);
    #2.5 slow = 1'b1;
    repeat (4) @(posedge clk);
    #6.3 pd = 1'b0;
    wait_conversions(2);

    // reset in PD, released after PD fell
    @(posedge track);
    repeat (7) @(posedge clk);
    #4.1 pd = 1'b1;
    wait_parked();
    repeat (3) @(posedge clk);
    #3.0 reset_with_pd(1'b0, "reset in PD released after PD fell");
    wait_conversions(2);

    // PD rising in a reset of a fast conversion, released in PD
    #3.0 slow = 1'b0;
    wait_conversions(3);
    wait_pulse(4);
    #3.1 reset_with_pd(1'b1, "PD in a reset");
    repeat (5) @(posedge clk);
    #6.3 pd = 1'b0;
    wait_conversions(2);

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
    for (int n = 0; n < FAST_CYCLES; n++)
      if (!pd_offsets_fast[n]) fail($sformatf("PD never rose %0d CLK rises after a fast conversion started", n));
    for (int n = 0; n < SLOW_CYCLES; n++)
      if (!pd_offsets_slow[n]) fail($sformatf("PD never rose %0d CLK rises after a steady slow conversion started", n));
    for (int mode = 0; mode <= 1; mode++) begin
      if (!pd_parks[mode]) fail($sformatf("no rest in PD after a conversion at slow pace %0d with its VALID", mode));
      if (!pd_first_codes[mode]) fail($sformatf("no right first code after PD at slow pace %0d", mode));
      if (!pd_slow_seen[mode]) fail($sformatf("no start after PD at slow pace %0d set by SLOW in PD", mode));
    end
    for (int lead = 1; lead <= 5; lead++)
      if (!pd_leads_seen[lead]) fail($sformatf("no slow start after PD met the divider %0d cycles before its tick", lead));
    if (pd_quick == 0) fail("no rest in PD of a single CLK rise");
    if (pd_untaken == 0) fail("no PD pulse ended before the conversion did");
    if (!reset_pd_seen[1][1]) fail("no reset in PD released in PD");
    if (!reset_pd_seen[1][0]) fail("no reset in PD released after PD fell");
    if (!reset_pd_seen[0][1]) fail("no PD rise in a reset released in PD");
    finish_run();
  end

endmodule
