# bedrock-monitor-adc

A 10-bit, two-speed SAR ADC hard macro on IHP SG13G2. It is the diagnostics
monitor of an optical transceiver and converts laser bias, received power and
die temperature. Fast mode runs at 5 MS/s and slow mode at 1 MS/s, both from a
60 MHz clock. The input is 2.0 Vpp differential at a 0.5 V common mode
(1 LSB = 1.95 mV), with a 1.0 V reference, on a 1.08 to 1.32 V supply from
-40 to 85 C.

Both inputs are sampled on the top plates of two arrays of 256 cap_cmim units.
The DAC switches tri-level (Vcm-based): every bottom plate starts at VCM and
each step moves one group to VREF on one side and to ground on the other, so
the top-plate common mode stays at 0.5 V for the whole conversion. The last
step moves a single unit on one side only, which gives 10 bits from 256 units.

```
 VINP ──[bootstrap_switch]──┬── top_p ──[cdac_side P]── VREF / VCM / VSS
                            │      │
                            │   [comparator]── cmp_p ──┐
                            │      │                   │
 VINN ──[bootstrap_switch]──┴── top_n ──[cdac_side N]  │
                                                       │
 CLK, RST_N, SLOW, PD ──────────[sar_logic]◄───────────┘
                                  │  track, cmp_clk, up[8:0], dn[8:0]
                                  └─► DOUT[9:0], VALID
 VREF, VCM ──[ref_decap]
```

## Results

The datasheet for users of the macro, with its plots, is `doc/datasheet.rst`.

<!-- results begin -->
| row | limit | figures by corner | from |
|---|---|---|---|
| power_slow | <= 60.0 uW | 58.11 uW at tt | transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance |
| power_fast | <= 250.0 uW | 182.19 uW at tt | transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance |
| conversion_typical | <= 1.0 LSB | 0.5 LSB at tt | transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance |
| dc_linearity_fast | <= 1.0 LSB | 0.5 LSB at tt, 0.5 LSB at ss_cold, 0.5 LSB at ff_hot | transistors: cdac_side extracted, other blocks schematic, logic co-simulated |
| dc_linearity_slow | <= 1.0 LSB | 0.5 LSB at tt, 0.5 LSB at ss_cold, 0.5 LSB at ff_hot | transistors: cdac_side extracted, other blocks schematic, logic co-simulated |
| comparator_decision | <= 5.0 ns | 0.61772 ns at tt vdd=1.08, 0.7855 ns at ss_cold vdd=1.08, 0.45918 ns at ff_hot vdd=1.08 | schematic |
| sampler_sfdr | >= 66.0 dB | 81.45 dB at tt, 75.75 dB at ss_cold, 82.66 dB at ff_hot | transistors: cdac_side extracted, sampler and decoupling schematic |
| model_dnl_yield | >= 99.0 % | 100 % at tt vdd=1.08, 100 % at ss_cold vdd=1.08, 100 % at ff_hot vdd=1.08 | model, from block runs on transistors: cdac_side extracted, other blocks schematic |
| model_sndr | >= 55.0 dB | 60.058 dB at tt, 60.4462 dB at ss_cold, 59.2867 dB at ff_hot | model, from block runs on transistors: cdac_side extracted, other blocks schematic |
| model_sfdr | >= 70.0 (stretch) dB | 81.0065 dB at tt, 75.4523 dB at ss_cold, 82.2538 dB at ff_hot | model, from block runs on transistors: cdac_side extracted, other blocks schematic |
| model_agreement_fast | <= 1.0 LSB | 0 LSB at tt, 0 LSB at ss_cold, 0 LSB at ff_hot | transistors: cdac_side extracted, other blocks schematic, logic co-simulated |
| model_agreement_slow | <= 1.0 LSB | 0 LSB at tt, 0 LSB at ss_cold, 0 LSB at ff_hot | transistors: cdac_side extracted, other blocks schematic, logic co-simulated |
| logic_bench | <= 0  | 0  at tt | RTL and gate netlist |
| logic_reset | <= 0  | 0  at tt | RTL and gate netlist |
| flow_routing | <= 0  | 0  at tt | routed layout of the logic |
| flow_setup_slow | >= 0.0 ns | 0.1429 ns at tt | routed layout of the logic |
| flow_hold_slow | >= 0.0 ns | 0.291 ns at tt | routed layout of the logic |
| flow_setup_fast | >= 0.0 ns | 0.9396 ns at tt | routed layout of the logic |
| flow_hold_fast | >= 0.0 ns | 0.1231 ns at tt | routed layout of the logic |
| standby_power | <= 6.0 uW | 10.9087 uW at tt | transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance |
| power_down_wake | <= 0  | 0  at tt | transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance |
| power_down_leakage |  (stretch) uW | 0.07956 uW at tt, 0.01009 uW at ss_cold, 3.81908 uW at ff_hot | transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance |
| power_slow_target | <= 45.0 (stretch) uW | 58.11 uW at tt | transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance |
| power_fast_target | <= 150.0 (stretch) uW | 182.19 uW at tt | transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance |
| dc_linearity_fast_mismatch | <= 1.0 LSB | 0.5 LSB at tt sample 1, 0.5 LSB at tt sample 2, 0.5 LSB at tt sample 3 | transistors: cdac_side extracted, other blocks schematic, logic co-simulated |
| sampler_sfdr_mismatch | >= 66.0 dB | 81.21 dB at tt sample 1, 81.38 dB at tt sample 2, 81.24 dB at tt sample 3, 81.34 dB at tt sample 4, 81.58 dB at tt sample 5 | transistors: cdac_side extracted, sampler and decoupling schematic |
| held_leakage | <= 1.0 mV | 0.187816 mV at ff_hot sample 1, 0.231828 mV at ff_hot sample 2, 0.0707985 mV at ff_hot sample 3, 0.362396 mV at ff_hot sample 4, 0.339391 mV at ff_hot sample 5, 0.307459 mV at ff_hot sample 6, 0.618699 mV at ff_hot sample 7, 0.00693279 mV at ff_hot sample 8 | transistors: cdac_side extracted, sampler and decoupling schematic |
| top_plate_parasitic | <= 3.0 % | 2.597 % at tt, 2.403 % at ss_cold, 2.679 % at ff_hot | transistors: cdac_side extracted, other blocks schematic, logic co-simulated |
| comparator_decision_supply | <= 5.0 ns | 0.48418 ns at tt, 0.7855 ns at ss_cold, 0.33245 ns at ff_hot | schematic |
| sampler_device_voltage | <= 1.65 V | 1.4829 V at tt, 1.5375 V at ss_cold, 1.4458 V at ff_hot | transistors: cdac_side extracted, sampler and decoupling schematic |
| distortion_agreement_db | <= 1.0 dB | 0 dB at tt, 0 dB at ss_cold, 0 dB at ff_hot | model, from block runs on transistors: cdac_side extracted, other blocks schematic |
| dac_c8_settling | <= 6.8 ns | 4.0295 ns at tt, 4.6854 ns at ss_cold, 3.5751 ns at ff_hot | transistors: cdac_side extracted, sampler and decoupling schematic |
| c7_settling | <= 6.8 ns | 3.3822 ns at tt, 3.8873 ns at ss_cold, 2.9811 ns at ff_hot | transistors: cdac_side extracted, sampler and decoupling schematic |
| dac_reset_settling | <= 25.0 ns | 4.9435 ns at tt, 7.9051 ns at ss_cold, 4.5268 ns at ff_hot | transistors: cdac_side extracted, sampler and decoupling schematic |
| dac_systematic_dnl | <= 0.2 LSB | 0.0294 LSB at tt, 0.0266 LSB at ss_cold, 0.031 LSB at ff_hot | transistors: cdac_side extracted, sampler and decoupling schematic |
| comparator_offset_spread |  (stretch) mV | 8.35068 mV at tt, sigma of 30 samples, 7.4509 mV at ss_cold, sigma of 30 samples | schematic |
| c8_settling | <= 6.8 ns | 4.0283 ns at tt, 4.6858 ns at ss_cold, 3.5748 ns at ff_hot | transistors: cdac_side extracted, sampler and decoupling schematic |

Generated by tools/results_table.tcl from the figures of signoff run signoff/adc.toml and signoff/cdac.toml in CI on a clean clone of 65423cb, 2026-12-25 (adc: SIGNOFF OPEN with standby_power pending, cdac: SIGNOFF PASS).
<!-- results end -->

Only `SIGNOFF PASS` from `signoff run` is signed off. A row still open is
listed in `signoff/pending` with its reason, and CI prints that list. At
this version it holds `standby_power`, the power in power-down with CLK
running, which stays above its 6 uW after three recorded attempts
(10.91 uW at tt), and the parts not built yet: the drawn comparator,
sampling switch and reference decoupling, and the assembled macro. So
`signoff/adc.toml` reads `SIGNOFF OPEN` and is not signed off, and
`signoff/cdac.toml` reads `SIGNOFF PASS`. Every
converter run simulates the extracted layout of `cdac_side`, and the other
analog blocks as schematics. The corner crossings, the whole-converter sets
with stdcell logic at the extreme corners and the DAC-request delay search
are recorded in `doc/corners.rst`, and the design failures met so far in
`doc/failures.rst`.

## Blocks

| block | form | file |
|---|---|---|
| `sar_adc` | SPICE top level | `spice/sar_adc.spice` |
| `bootstrap_switch` | xschem | `xschem/bootstrap_switch.sch` |
| `comparator` | xschem | `xschem/comparator.sch` |
| `cdac_side` | xschem, written by `tools/gen_cdac_side.tcl`; layout by `layout/cdac_side.py` | `xschem/cdac_side.sch` |
| `ref_decap` | xschem | `xschem/ref_decap.sch` |
| `sar_logic` | SystemVerilog on sg13g2_stdcell | `rtl/sar_logic.sv` |
| `sar_adc_model` | real-number SystemVerilog | `model/sar_adc_model.sv` |

The DAC half is drawn as 16 x 16 units at 3.6 um pitch inside a ring of
dummies tied to VSS, with the switch row and its stdcell drivers below the
array (`doc/cdac_side.png`). The top plate is a TopMetal1 grid over the
units only, and each bottom plate leaves on Metal4 or below under its own
unit.

![cdac_side layout](doc/cdac_side.png)

In the DC runs at every corner the logic is the Yosys gate netlist in
Icarus, co-simulated through ngspice's d_cosim (`spice/sar_logic_cosim.spice`),
behind sg13g2 input buffers on VDD. Its outputs leave through sg13g2 x1
buffers, and the DAC requests reach the drivers 1.5 ns after the CLK edge,
the logic's delay budget at ss_cold. The typical-corner conversion and power
runs take the logic from the stock OpenROAD flow's final netlist, clock tree,
CLK input buffer and port buffers included, as stdcell transistors with the wire capacitance
that the flow extracted.

Each DC bench first finds two code edges (15 and 1009) by bisection on the
samplers, DAC halves and comparator alone, to 1/64 LSB, and places its
inputs at code centres. A corner searches 4 LSB on each side of each edge's
nominal place (9 bisections), and a mismatch sample 32 LSB (12), because
its offset moved both edges by up to 14 LSB in the clean-clone run of
594eda1, where the corners' edges lay within 0.9 LSB of their nominal
places; an edge found at an end of the narrow span is searched again over
the wide one. The fast set converts the centres of codes 128, 255, 256, 767, 768
and 896, on both sides of the major carries, and the slow set 256 and 767.
Its two ends are rounded outward about the converter's own mid-scale until
they lie at least 1.90 V apart at the pins (95% of the 2.0 Vpp full scale),
which takes codes 12 and 1011 at tt and ff_hot and 13 and 1010 at ss_cold.
Each conversion is scored by its code's distance from the set's endpoint
line plus 0.5 LSB, so a set read as aimed scores 0.5 LSB and one code off
fails.

## Model

`model/sar_adc_model.sv` stands in for the samplers, the DAC halves and the
comparator. The sampler adds kT/C noise and a second and third order term to
the held difference, which droops while it is held. Each side's groups are
capacitances in units, scaled from the measured group steps, and the top
plates move by the charge of the moved groups over the array plus Cp. The
comparator compares the difference with its offset plus a Gaussian noise
sample. Mismatch draws perturb each group by the kit's cap_cmim statistic
(0.5% a unit, summed over the group's units), and every draw and noise
sample comes from a fixed seed.

The `model` bench (`benches/model.tcl`) measures the parameters at the
corner on transistors, each by a block deck, and fits nothing to code
edges:

- the settled step of every group on the extracted array, in volts of
  top-plate difference at reltol 1e-6 (the `dac_weights` deck); their sum
  gives Cp/C;
- the comparator offset, by a 16-step bisection (0.9 uV, the
  `comparator_offset` deck), and a .noise estimate of its input-referred
  noise;
- the top-plate capacitance of one DAC half from an AC run, for kT/C;
- the sampler's distortion and droop from the first 25 held samples of the
  `sampler` bench's tone, which reach 100% and 99.5% of its peak.

The distortion is a least-squares fit of the held samples to a constant and
the first three harmonics, each in phase and in quadrature. The model's
second and third order terms reproduce the fitted HD2 and HD3 in magnitude,
with the sign of each harmonic's part in phase with the fundamental. The
droop is passed on as the loss of a held +0.95 V over 160 ns, positive when
the held difference falls. `tools/model.tcl` then runs the model in Icarus
with `rtl/sar_logic.sv` around it (`model/model_tb.sv`). It prints the DNL
yield of 500 draws from transition levels with noise off, the systematic
DNL of the measured steps, the SNDR and SFDR of a 4096-point tone near
2.42 MHz at 5 MS/s, 0.5 dB below the model's full scale, with the full
scale it used, and the HD2 and HD3 of the model's sampler alone on a
64-point tone beside the fitted ones (`distortion_agreement_db` is their
HD3 difference). The DNL of a draw is taken from its transition levels
clamped down the SAR's decision tree (`tools/linearity.tcl`), because a
level that falls outside the range left by the earlier decisions moves no
input.

The co-simulated DC benches run the same model on their own inputs, with
noise and mismatch off and with parameters measured at their own corner
beside the conversions: the group steps (`dac_weights` deck), the comparator offset
(`comparator_offset` deck) and the held-charge loss over a slow conversion
(`leakage` deck). Their two code edges place the inputs and nothing else,
and `model_error_lsb` is the largest code difference over the set.
`tests/test_agreement.tcl` takes the parameters and codes of a `dc_fast`
run at tt (`tests/cases/agreement_fast_tt.txt`, written by
`tools/agreement_case.tcl`): the model reads every code as the transistors
did, and misses by 3 and 2 LSB with the C8 step 1% heavy and light and by
13 LSB with Cp left out (`make test`, 2026-12-25). ngspice draws mismatch in instance order, so in a
mismatch sample the block decks would see other devices than the
conversions, and the model is checked at the corners only.

## Logic bench and flow

The `logic` bench (`tests/logic_tb.sv`, run by `benches/logic.tcl`) runs
`rtl/sar_logic.sv` and its mapped netlist around the model in Icarus. It
checks every code against the model's own decisions in both modes, SLOW
changes at every divider phase and in the middle of conversions, resets in
the middle of conversions, inputs beyond full scale, the width of VALID and
the comparator clock while tracking, and counts unknown outputs during and
after each reset. Two timings are held to the CLK edge. A conversion that
starts at the third CLK rise after a SLOW change or later runs at the new
pace, and one that starts at the first or second rise at the old pace, and
the bench starts conversions at each of those rises in both directions.
VALID rises exactly one CLK period after the tenth comparator pulse, and
DOUT changes only between that pulse and the VALID rise.

PD rises at every CLK cycle of a fast conversion and of a slow one, so at
every cycle and divider phase, in pulses too short to be taken and around
resets, and SLOW changes while the logic rests. PD counts from the third
CLK rise after it changes and is taken at the rise that ends a conversion.
From there the bench checks that the conversion before PD had its VALID,
that TRACK, VALID, the comparator clock and every DAC request stay low,
that DOUT holds, that neither the run gate nor the gate of the divider and
VALID passes an edge after the one that clears VALID, that the logic starts
again at the third CLK rise after PD falls, and that the first VALID after
PD carries a sample held after PD fell. The first slow conversions after PD
must meet all five divider phases. The planted faults
`logic_slow_unsynchronised`, `logic_valid_late` and `logic_pd_gate_early`
break one each. Its inputs are in `tests/cases/`.

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow as part
of the build (`make flow`), with CORNERS = slow fast, a 5% derate and
`flow/sar_logic.sdc`. The SDC lets the comparator output arrive 5 ns after
the rising CLK edge and requires every DAC request, TRACK and the comparator
clock to reach its pin within 1.5 ns of the edge that launches it. The
`flow` bench prints the route violations and the setup and hold slack of
each corner from that run. Only the gated clock of the sequencer and the DAC
gets a clock tree. One CLK input buffer in the RTL, kept through the flow's
buffer removal by `flow/keep.tcl`, drives the two clock gates and the
synchroniser flops, and the other gates drive their own flops.
`synth/stdcell_spice.tcl` writes the final netlist
as stdcell transistors with one capacitor for each net's extracted wire
capacitance, for the power runs. The same script, run by tclsh, writes
Yosys's netlist as stdcell transistors.

## Power

The power benches feed each block of the macro from its own supply source
at the VDD pin's voltage (`sar_adc_core` in `spice/sar_adc.spice` keeps the
blocks' supplies apart, and `sar_adc` ties them to VDD), so they print the
power of the samplers, each DAC half, the comparator and the logic beside
that of the VDD, VREF and VCM pins. The logic takes about nine tenths of it.
Beside the 1 MS/s power run, `dc_slow_stdcell` puts the converter into
power-down in the middle of a conversion, holds it there with CLK running
and converts again. The `standby` bench prints the leakage with CLK stopped
at every corner. The datasheet gives
the power by block, in power-down, and the energy per conversion.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | in | 1.0 V DAC reference |
| VCM | in | 0.5 V bottom-plate common mode |
| VINP, VINN | in | 0 to 1.0 V each |
| CLK | in | 60 MHz |
| RST_N | in | asynchronous reset, released synchronously |
| SLOW | in | 0 for 5 MS/s, 1 for 1 MS/s, taken at a conversion boundary |
| PD | in | 1 for power-down, taken at a conversion boundary: the conversion in flight ends with its VALID, then TRACK, VALID, the comparator clock and every DAC request stay low and DOUT holds; after PD falls the logic starts as after a reset release |
| DOUT[9:0] | out | offset binary, 512 at 0 V differential |
| VALID | out | one CLK cycle high when DOUT is new |

## Use

The project needs the `signoff` command, ngspice, xschem, Yosys, Icarus
Verilog, KLayout with its Python module (`$PYTHON_EXE`), Magic, Netgen, Tcl
with tcllib and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the
sign-off of this project: it runs every bench at every corner, checks the
drawn DAC with the kit's DRC, LVS and extraction, and holds each figure to
its row. Only its last line `SIGNOFF PASS` means signed off.

```
make              # netlists, layout, logic, and the typical-corner conversion run
make flow         # the logic through the stock OpenROAD flow, and its netlist as transistors
make check        # tests, the kit-rule measurement, then signoff run on each configuration
make plots        # the datasheet plots, outside CI
make crossings    # block benches at the corner crossings, outside CI
make corner-sets  # stdcell-logic DC sets at ss_cold and ff_hot, outside CI
make delay-search # largest DAC-request delay that still converts at ss_cold, outside CI
```

`tools/kit_rules.py` measures two kit rules on the drawn cell: the largest
distance from an N+ area outside a well to a substrate tie (LU.b, 20 um),
and the smallest space beside a wide Metal1 to Metal5 or TopMetal2 line. It
follows the kit's rule text, in which the Metal1 space of 0.22 um also asks
for a parallel run above 1 um. The kit's own DRC deck, with its default
shielding, does not report the space between two wide lines, so the script
measures with shielding off. `make check` prints its figures. On the drawn
cell the farthest N+ point lies 6.9 um from a substrate tie, and the
smallest spaces beside wide lines are 0.27 um on Metal1, 0.75 um on Metal2,
0.40 um on Metal3, 0.46 um on Metal4 and 0.40 um on Metal5. No line is
wider than 10 um and there is no TopMetal2, so the 0.6 um and 5 um rules
have nothing to judge (`make rules`, 2026-12-24).

## Benches

| bench | circuit | prints | CPU at tt |
|---|---|---|---|
| `comparator` | comparator through the top-plate capacitance, logic load | `decision_ns` at 1.08 V and at the corner supply | 6 s a run |
| `comparator_offset` | the same, bisection on the input | `offset_mv`, 30 mismatch samples at tt and ss_cold | 25 s a sample |
| `sampler` | both samplers into the DAC halves at VCM | `sfdr_db`, `hd2_dbc`, `hd3_dbc`, `droop_mv`, `device_max_v` | 160 s |
| `dac_settling` | both DAC halves, each behind its sampler: C8 step, C7 step one cycle later, reset | `dac_c8_settle_ns`, `dac_c7_settle_ns`, `dac_reset_settle_ns` | 66 s |
| `dac_weights` | both DAC halves, each group moved alone, reltol 1e-6 | group steps and errors, `systematic_dnl_lsb` | 83 s |
| `leakage` | samplers and DAC halves, slow-mode switching at both paces | `leak_error_mv` | 50 s a sample at ff_hot, 8 samples |
| `model` | block runs for the model's parameters, the weights deck as three decks side by side, then the model in Icarus | `dnl_yield_pct`, `systematic_dnl_lsb`, `sndr_db`, `sfdr_db`, `full_scale_vpp`, HD2 and HD3 of the fit and of the model, `distortion_agreement_db` | about 410 s a run, two runs at tt |
| `logic` | the RTL and its mapped netlist around the model, Icarus | `failures`, `reset_unknowns` | 4 s |
| `flow` | reads the build's flow run | `route_violations`, setup and hold slack at both corners | 1 s (the flow run itself about 100 s) |
| `dc_fast_stdcell` | block runs for two code edges, then the whole converter with the flow's netlist as stdcell transistors, 8 inputs | `endpoint_error_lsb`, `power_uw` and its split by pin and by block | 88 min |
| `dc_slow_stdcell` | the same at 1 MS/s, one input at code 511; beside it, on the same two code edges, the whole converter taken into power-down in a conversion, held there with CLK running and converting again (`benches/standby.sp`) | `power_uw` and its split by pin and by block, `standby_power_uw` and its split, `power_down_errors`, `wake_latency_ns` | 63 min, 29 of them the power-down deck |
| `standby` | the whole converter with the flow's netlist in power-down with CLK stopped (`benches/power_down_leakage.sp`) | `leakage_uw`, `leakage_logic_uw` | about 5 min in a run that shared the cores |
| `dc_fast` | block runs, then the whole converter with co-simulated logic, 8 inputs | `endpoint_error_lsb`, `cp_ratio_pct`, `model_error_lsb` | 27 min, and 23 min a mismatch sample (3 samples) |
| `dc_slow` | the same at 1 MS/s, 4 inputs | `endpoint_error_lsb`, `cp_ratio_pct`, `model_error_lsb` | 29 min |

The CPU column is the user time of one `signoff sim` of the bench at tt
(the leakage bench at ff_hot, its only corner), summed over the parallel
ngspice runs of the command benches, each run alone on the 8 cores
(2026-12-25). The model and DC benches were run again at c58889a
(2026-12-26), two or three benches side by side; 1, 4, 8 and 16 copies of
one three-step edge deck side by side took 50, 47, 54 and 53 s of CPU
each. The co-simulated conversion decks use KLU at reltol 5e-4, which kept
every code and moved the top-plate difference at each decision by less
than 15 uV against reltol 1e-4, on a third fewer Newton iterations. A deck
that stops with "timestep too small" at 5e-4 is run again at 1e-4, and the
bench says so. The stdcell decks use KLU at reltol 1e-4, which gave the
same codes, edges and power as the default solver (see the design
failures). The co-simulated decks start at the lowest priority (nice 19),
so that the stdcell runs, the longest single processes, keep their cores
while everything else shares the rest. A larger charge tolerance
(`chgtol`) halved the co-simulated decks but moved the top-plate
difference at the last decisions by up to 0.11 LSB, so it is not used (see
the design failures). Each bench's `minutes` in `signoff/adc.toml`,
doubled by `patience = 2`, is at least 1.75 times the longest wall time
that its runs took in the clean-clone run of c58889a (56 minutes for the
slow corner sets), so that a machine a third slower still has room and a
time-out means a run that hangs. The CI run of 146c3c0, on a machine about
1.3 times slower, most likely ran the co-simulated fast corner sets into
their earlier time-out of 50 minutes (see the design failures).

The newest `.ci/run` on a clean clone, of 39df28f on 2026-12-26, which
changed only the docs and a comment against c58889a, took 70.0 min of wall
time on 8 cores (4,200 s, rc 0) and 520 minutes of CPU time, user and
system: the `signoff/adc.toml` spec check took 3,735 s and its six planted
faults 327 s (SIGNOFF OPEN, standby_power alone), and `signoff/cdac.toml`
read SIGNOFF PASS. That is above the 60 minute target, and CI has 120; no
other work of the project ran beside it.

The clean-clone run of c58889a, earlier on 2026-12-26, took 86.4 min of
wall time on 8 cores (5,185 s, rc 0) and 643 minutes of CPU time, user and
system. The build, the tests and the rule script took 2.3 minutes, and
`signoff/cdac.toml`, beside them, ended 2.6 minutes after the start
(SIGNOFF PASS); the `signoff/adc.toml` spec check took 4,604 s and its six
planted faults 444 s (SIGNOFF OPEN, `standby_power` alone). That is above
the 60 minute target; CI has 120. Counted from the start of `.ci/run`, the
stdcell sets at tt ended at 26 and 35 minutes, the co-simulated corner
sets, at the lowest priority, at 55 to 58, and the three mismatch samples
of the fast set, which start only when those free their places, at 78 to
79. The load average stood above 8 at each of five looks during the spec
check, so its time is about its CPU time over eight, and the DC sets on
transistors hold it up: at tt the stdcell fast set takes 88 CPU minutes,
the stdcell slow set with the power-down deck 63, a co-simulated fast set
27, a slow set 29 and a mismatch sample of the fast set 23 (the bench
table), and the co-simulated sets run at three corners. By those deck
times, what c58889a changed takes about 20 CPU minutes from the spec
check, and the model bench that a planted fault reruns at three corners in
turn now runs its weights deck in three parts. Before c58889a the
clean-clone work took 76.6 min (4,595 s, spec check 3,842 s, faults 494 s)
at 594eda1 earlier on 2026-12-26, and 62.8 min with 436 CPU minutes at
65423cb on 2026-12-25, so this machine gave the decks about half as much
CPU time again on the second day, and its wall time changed by up to a
fifth from run to run. No other work of the project ran beside the run of
c58889a. Of the solver settings tried for shorter decks, a larger charge
tolerance lost accuracy (see the design failures), and KLU found the same
edge on one edge deck in 8% less CPU; the edge decks do not use it yet.