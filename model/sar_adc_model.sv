// Real-number model of the samplers, DAC halves and comparator of the SAR converter.
module sar_adc_model (
  input  real        vinp,
  input  real        vinn,
  input  logic       track,
  input  logic       cmp_clk,
  input  logic [8:0] dac_up,
  input  logic [8:0] dac_dn,
  output logic       cmp_p
);

  localparam real BOLTZMANN = 1.380649e-23;

  // PARAMETERS
  // Every value can be set by a plusarg of the same name.
  real vref = 1.0;
  real vcm = 0.5;
  real steps[0:8];                 // measured group steps, any unit, group 0 first
  real unit_sigma = 0.005;         // cap_cmim, 1% over sqrt(area in um2) at 2 x 2 um
  real cp_ratio = 0.0;             // top-plate parasitic over the 256-unit array
  real offset = 0.0;               // V, the P plate must lead by this much for cmp_p
  real comparator_noise = 0.0;     // V rms, input-referred
  real capacitance = 1.62e-12;     // F, one array of 256 units
  real temperature = 27.0;         // C
  real second = 0.0;               // 1/V, sampler distortion of the differential
  real third = 0.0;                // 1/V2
  real droop_rate = 0.0;           // 1/s, loss of the held differential
  real decision_delay = 1.0;       // ns
  int  noise = 0;                  // kT/C and comparator noise on when 1
  int  noise_seed = 1;
  int  mismatch_seed = 0;          // 0 keeps the measured steps without a draw

  // STATE
  real cap_p[0:8];                 // units, group 0 first
  real cap_n[0:8];
  real total_p;                    // units, array plus Cp
  real total_n;
  real held_p = 0.5;
  real held_n = 0.5;
  real held_common = 0.5;
  realtime sampled_at = 0.0;
  logic [9:0] decided = '0;        // decisions of the last conversion, b9 first
  int  decision_count = 0;
  event converted;

  // GAUSSIAN SAMPLES
  // $dist_normal returns an integer, so the sample is drawn at a sigma of 1e6 and scaled.
  task automatic gaussian(inout int seed, output real value);
    value = $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endtask

  function automatic int units(input int group);
    return (group == 0) ? 1 : (1 << (group - 1));
  endfunction

  // CAPACITOR VALUES
  // A step of group k >= 1 moves both sides, group 0 moves the P side alone, and the
  // N side's group 0 is taken equal to the P side's. Each side is scaled to 256 units.
  task automatic nominal;
    real total;
    total = steps[0];
    for (int k = 1; k < 9; k++) total += steps[k] / 2.0;
    for (int k = 0; k < 9; k++) begin
      cap_p[k] = ((k == 0) ? steps[0] : steps[k] / 2.0) * 256.0 / total;
      cap_n[k] = cap_p[k];
    end
    total_p = side_total(0);
    total_n = side_total(1);
  endtask

  task automatic draw(inout int seed);
    real sample;
    nominal();
    for (int k = 0; k < 9; k++) begin
      gaussian(seed, sample);
      cap_p[k] += $sqrt(real'(units(k))) * unit_sigma * sample;
      gaussian(seed, sample);
      cap_n[k] += $sqrt(real'(units(k))) * unit_sigma * sample;
    end
    total_p = side_total(0);
    total_n = side_total(1);
  endtask

  function automatic real side_total(input bit n_side);
    real total = 256.0 * cp_ratio;
    for (int k = 0; k < 9; k++) total += n_side ? cap_n[k] : cap_p[k];
    return total;
  endfunction

  // DAC
  // The N half takes the P half's ground request as its VREF request and the reverse,
  // and its group 0 never moves.
  function automatic real dac_difference(input logic [8:0] up, input logic [8:0] dn);
    real charge_p = 0.0;
    real charge_n = 0.0;
    for (int k = 0; k < 9; k++) begin
      if (up[k]) charge_p += cap_p[k] * (vref - vcm);
      if (dn[k]) charge_p -= cap_p[k] * vcm;
      if (k > 0 && dn[k]) charge_n += cap_n[k] * (vref - vcm);
      if (k > 0 && up[k]) charge_n -= cap_n[k] * vcm;
    end
    return charge_p / total_p - charge_n / total_n;
  endfunction

  // Held difference at which the code steps from code - 1 to code, with noise off.
  // The two codes part at the decision of the lowest set bit j, with groups j to 8
  // placed by bits j + 1 to 9.
  function automatic real transition(input int code);
    logic [8:0] up = '0;
    logic [8:0] dn = '0;
    int lowest = 0;
    while (!((code >> lowest) & 1)) lowest++;
    for (int k = lowest; k < 9; k++) begin
      if ((code >> (k + 1)) & 1) dn[k] = 1'b1;
      else                       up[k] = 1'b1;
    end
    return offset - dac_difference(up, dn);
  endfunction

  // SAMPLER
  function automatic real distorted(input real difference);
    return difference + second * difference ** 2 + third * difference ** 3;
  endfunction

  task automatic hold_input;
    real difference;
    real sigma;
    real sample;
    difference = distorted(vinp - vinn);
    held_common = 0.5 * (vinp + vinn);
    held_p = held_common + 0.5 * difference;
    held_n = held_common - 0.5 * difference;
    if (noise) begin
      sigma = $sqrt(BOLTZMANN * (temperature + 273.15) / (capacitance * total_p / 256.0));
      gaussian(noise_seed, sample);
      held_p += sigma * sample;
      sigma = $sqrt(BOLTZMANN * (temperature + 273.15) / (capacitance * total_n / 256.0));
      gaussian(noise_seed, sample);
      held_n += sigma * sample;
    end
    sampled_at = $realtime;
    decision_count = 0;
    decided = '0;
  endtask

  always @(negedge track) hold_input();

  // Held difference with its droop, DAC at VCM. A positive droop_rate pulls it
  // towards zero.
  function automatic real held_difference;
    real hold_s = ($realtime - sampled_at) * 1.0e-9;
    return (held_p - held_n) * (1.0 - droop_rate * hold_s);
  endfunction

  // COMPARATOR
  function automatic real top_difference;
    return held_difference() + dac_difference(dac_up, dac_dn);
  endfunction

  initial cmp_p = 1'b0;

  always @(posedge cmp_clk) begin : compare
    real input_difference;
    logic decision;
    real sample;
    input_difference = top_difference() - offset;
    if (noise) begin
      gaussian(noise_seed, sample);
      input_difference += comparator_noise * sample;
    end
    decision = (input_difference > 0.0);
    if (decision_count < 10) begin
      decided[9 - decision_count] = decision;
      decision_count++;
      if (decision_count == 10) -> converted;
    end
    cmp_p <= #(decision_delay) decision;
  end

  // CONFIGURATION
  task automatic real_plusarg(input string name, inout real value);
    real read;
    if ($value$plusargs({name, "=%f"}, read)) value = read;
  endtask

  task automatic int_plusarg(input string name, inout int value);
    int read;
    if ($value$plusargs({name, "=%d"}, read)) value = read;
  endtask

  task automatic configure;
    real step;
    for (int k = 0; k < 9; k++) begin
      // Icarus crashes when an array element is passed to an inout task argument here.
      step = real'(units(k)) * ((k == 0) ? 1.0 : 2.0);
      real_plusarg($sformatf("step%0d", k), step);
      steps[k] = step;
      if (!(steps[k] > 0.0)) $fatal(1, "sar_adc_model: step%0d is %g, a step must be positive", k, steps[k]);
    end
    real_plusarg("vref", vref);
    real_plusarg("vcm", vcm);
    real_plusarg("unit_sigma", unit_sigma);
    real_plusarg("cp_ratio", cp_ratio);
    real_plusarg("offset", offset);
    real_plusarg("comparator_noise", comparator_noise);
    real_plusarg("capacitance", capacitance);
    real_plusarg("temperature", temperature);
    real_plusarg("second", second);
    real_plusarg("third", third);
    real_plusarg("droop_rate", droop_rate);
    real_plusarg("decision_delay", decision_delay);
    int_plusarg("noise", noise);
    int_plusarg("noise_seed", noise_seed);
    int_plusarg("mismatch_seed", mismatch_seed);
    if (mismatch_seed != 0) draw(mismatch_seed);
    else                    nominal();
  endtask

  initial configure();

endmodule
