`timescale 1ns/1ps
// Reset and sequence test of sar_logic, for the RTL or the mapped netlist.
module logic_reset_tb;

  localparam real PERIOD = 16.666;       // 60 MHz
  localparam real SLACK = 0.01;          // time compare tolerance, ns
  localparam int  FAST_CYCLES = 12;
  localparam int  SLOW_CYCLES = 60;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       slow = 1'b0;
  logic       cmp_p = 1'b0;
  wire        track;
  wire        cmp_clk;
  wire  [8:0] dac_up;
  wire  [8:0] dac_dn;
  wire  [9:0] dout;
  wire        valid;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  function automatic bit near(input real value, input real target);
    return (value > target - SLACK) && (value < target + SLACK);
  endfunction

  // UNKNOWN OUTPUTS
  bit armed = 1'b0;

  initial begin
    @(posedge clk);
    armed = 1'b1;
  end

  always @(track, cmp_clk, dac_up, dac_dn, dout, valid, clk)
    if (armed && $isunknown({track, cmp_clk, dac_up, dac_dn, dout, valid}))
      $fatal(1, "FAIL: unknown output at %0.3f ns: track=%b cmp_clk=%b up=%b dn=%b dout=%b valid=%b",
             $realtime, track, cmp_clk, dac_up, dac_dn, dout, valid);

  // COMPARATOR AND DAC MODEL
  // Input and DAC in LSB of the 2.0 V differential range. The decision is
  // made during the evaluate pulse and held until the next one.
  real     vin = 0.0;
  real     held = 0.0;
  realtime track_rise = -1.0;            // no conversion yet when negative

  function automatic real dac_lsb();
    real sum = 0.0;
    for (int k = 0; k < 9; k++) begin
      real step = (k == 0) ? 1.0 : real'(2 ** k);
      if (dac_dn[k]) sum += step;
      if (dac_up[k]) sum -= step;
    end
    return sum;
  endfunction

  function automatic int ideal_code(input real lsb);
    int code = $floor(lsb) + 512;
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  always @(negedge track) held = vin;

  always @(posedge cmp_clk) begin
    #2.0;
    cmp_p = (held - dac_lsb() > 0.0);
  end

  // EXPECTED CODES
  int expected[$];
  int conversions = 0;
  int slow_conversions = 0;

  always @(negedge track)
    if (track_rise >= 0.0) expected.push_back(ideal_code(vin));

  always @(negedge clk)
    if (rst_n && valid) begin
      if (expected.size() == 0) fail("valid without a sampled input");
      else begin : compare_code
        int code;
        code = expected.pop_front();
        if (dout !== code) fail($sformatf("code %0d, expected %0d", dout, code));
        conversions++;
      end
    end

  // VALID WIDTH
  realtime valid_rise = 0;

  always @(posedge valid) valid_rise = $realtime;
  always @(negedge valid)
    if (rst_n && !near($realtime - valid_rise, PERIOD))
      fail($sformatf("valid lasted %0.3f ns", $realtime - valid_rise));

  // TRACKING PHASE
  realtime cmp_edge = -1.0;

  always @(cmp_clk) begin
    cmp_edge = $realtime;
    if (track) fail("comparator clock edge while tracking");
  end

  always @(track, dac_up, dac_dn) begin
    if (track && (|dac_up || |dac_dn)) fail("DAC off VCM while tracking");
    if (|(dac_up & dac_dn)) fail("DAC group driven up and down");
  end

  // CONVERSION LENGTH
  // A conversion is held to its exact length when SLOW was settled before the
  // previous conversion began; one right after a SLOW change may be between.
  realtime track_rise_before = -1.0;
  realtime slow_changed = 0.0;
  int      cmp_pulses = 0;

  always @(posedge cmp_clk) cmp_pulses++;

  always @(slow) slow_changed = $realtime;

  always @(posedge track) begin : conversion_length
    realtime length;
    length = $realtime - track_rise;
    if (near(cmp_edge, $realtime)) fail("comparator clock edge at track rise");
    if (track_rise >= 0.0) begin
      if (cmp_pulses != 10) fail($sformatf("%0d comparator pulses in a conversion", cmp_pulses));
      if (track_rise_before >= 0.0 && slow_changed < track_rise_before - 3 * PERIOD) begin
        if (!near(length, (slow ? SLOW_CYCLES : FAST_CYCLES) * PERIOD))
          fail($sformatf("conversion took %0.3f ns, slow=%b", length, slow));
        if (slow) slow_conversions++;
      end else if (length < FAST_CYCLES * PERIOD - SLACK || length > SLOW_CYCLES * PERIOD + SLACK)
        fail($sformatf("conversion took %0.3f ns across a SLOW change", length));
    end
    track_rise_before = track_rise;
    track_rise = $realtime;
    cmp_pulses = 0;
  end

  always @(negedge track) begin : track_width
    realtime width;
    width = $realtime - track_rise;
    if (track_rise < 0.0) disable track_width;
    if (width < 1.5 * PERIOD - SLACK) fail($sformatf("track lasted %0.3f ns", width));
    if (!slow && slow_changed < track_rise - 3 * PERIOD && !near(width, 1.5 * PERIOD))
      fail($sformatf("fast track lasted %0.3f ns", width));
  end

  // RESET
  task automatic check_reset_state(input string when);
    if (track || cmp_clk || |dac_up || |dac_dn || |dout || valid)
      fail($sformatf("%s: outputs not at reset values", when));
  endtask

  task automatic reset_for(input int cycles);
    #3.1 rst_n = 1'b0;
    expected.delete();
    track_rise = -1.0;
    track_rise_before = -1.0;
    repeat (cycles) begin
      @(posedge clk);
      #1.0 check_reset_state("in reset");
    end
    #5.2 rst_n = 1'b1;
  endtask

  // STIMULUS
  real inputs[$] = '{0.5, -0.5, 511.5, -511.5, 255.5, -256.5, 170.5, -341.5, 1.5, -2.5, 127.5, 384.5};
  int  next_input = 0;
  int  seed = 7;

  always @(posedge track) begin
    vin = inputs[next_input % inputs.size()];
    next_input++;
  end

  task automatic wait_conversions(input int count);
    repeat (count) @(posedge valid);
  endtask

  initial begin
    rst_n = 1'b0;
    for (int n = 0; n < 20; n++) inputs.push_back(real'($unsigned($random(seed)) % 1024) - 511.5);

    // power-up reset, fast mode
    repeat (4) begin
      @(posedge clk);
      #1.0 if (armed) check_reset_state("power-up reset");
    end
    #5.2 rst_n = 1'b1;
    wait_conversions(12);

    // steady slow mode
    #4.4 slow = 1'b1;
    wait_conversions(5);

    // SLOW changes at every divider phase
    for (int phase = 0; phase < 5; phase++) begin
      repeat (phase) @(posedge clk);
      #3.3 slow = 1'b0;
      wait_conversions(3);
      repeat (phase) @(posedge clk);
      #2.7 slow = 1'b1;
      wait_conversions(3);
    end
    for (int phase = 0; phase < 5; phase++) begin
      @(posedge track);
      repeat (phase) @(posedge clk);
      #1.9 slow = !slow;
      wait_conversions(2);
    end

    // reset in the middle of a slow conversion, first conversion valid
    slow = 1'b1;
    wait_conversions(2);
    @(posedge cmp_clk);
    @(posedge cmp_clk);
    reset_for(3);
    wait_conversions(3);

    // same in fast mode
    slow = 1'b0;
    wait_conversions(3);
    @(posedge cmp_clk);
    reset_for(3);
    wait_conversions(4);

    if (slow_conversions < 5) fail($sformatf("only %0d steady slow conversions", slow_conversions));
    if (expected.size() > 1) fail($sformatf("%0d conversions without valid", expected.size()));
    if (failures > 0) $fatal(1, "FAIL: %0d failures in %0d conversions", failures, conversions);
    $display("PASS: %0d conversions, %0d steady slow, no unknown output", conversions, slow_conversions);
    $finish;
  end

  initial begin
    #200000;
    $fatal(1, "FAIL: timeout");
  end

endmodule
