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
 CLK, RST_N, SLOW ──────────────[sar_logic]◄───────────┘
                                  │  track, cmp_clk, up[8:0], dn[8:0]
                                  └─► DOUT[9:0], VALID
 VREF, VCM ──[ref_decap]
```

## Results

<!-- results begin -->
<!-- results end -->

Only `SIGNOFF PASS` from `signoff run` is signed off. The rows still open are
listed in `signoff/pending`, each with its reason, and CI prints them.

## Blocks

| block | form | file |
|---|---|---|
| `sar_adc` | SPICE top level | `spice/sar_adc.spice` |
| `bootstrap_switch` | xschem | `xschem/bootstrap_switch.sch` |
| `comparator` | xschem | `xschem/comparator.sch` |
| `cdac_side` | xschem, written by `tools/gen_cdac_side.tcl` | `xschem/cdac_side.sch` |
| `ref_decap` | xschem | `xschem/ref_decap.sch` |
| `sar_logic` | SystemVerilog on sg13g2_stdcell | `rtl/sar_logic.sv` |

## Not built yet

The real-number SystemVerilog model, the logic's own bench and flow run, and
the drawn DAC array are not built yet, and their rows stand in
`signoff/pending`. The model must take the settled step of every DAC group,
measured on the extracted array at each corner, as its group weights and
draw the kit's random capacitor mismatch around them. With ideal weights a
systematic error of the drawn array (C8 0.35% light on both sides gives
codes 511 and 512 only 0.1 LSB wide) would not show in its DNL yield.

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
| DOUT[9:0] | out | offset binary, 512 at 0 V differential |
| VALID | out | one CLK cycle high when DOUT is new |

## Use

The project needs the `signoff` command, ngspice, xschem, Yosys, Icarus
Verilog, Tcl with tcllib and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff`
is the sign-off of this project: it runs every bench at every corner and
holds each figure to its row. Only its last line `SIGNOFF PASS` means
signed off.

```
make          # netlists, logic, and one typical-corner conversion run
make check    # tests, then signoff run on each configuration in signoff/
```

`make sweep` runs the DAC settling bench at every corner outside CI.

## Benches

| bench | circuit | prints | CPU at tt |
|---|---|---|---|
| `comparator` | comparator through the top-plate capacitance, logic load | `decision_ns` at 1.08 V | 7 s |
| `sampler` | both samplers into the DAC halves at VCM | `sfdr_db`, `droop_mv` | 2.7 min |
| `dac_settling` | one DAC half behind the sampler | `dac_c8_settle_ns`, `dac_reset_settle_ns` | 16 s |
| `leakage` | samplers and DAC halves, slow-mode switching at both paces | `leak_error_mv` | 1.0 min a sample, 8 samples |
| `dc_fast` | block run for two code edges, then the whole converter with its stdcell logic | `endpoint_error_lsb`, `power_uw`, codes | 43 min |
| `dc_slow` | the same at 1 MS/s | `endpoint_error_lsb`, `power_uw`, codes | 55 min |

The CPU column is the user time of one `signoff sim` of the bench at tt on
this machine, summed over the parallel ngspice runs of the DC benches (the
leakage bench at ff_hot, its only corner). Each bench's `minutes` in
`signoff/adc.toml` is about twice that time. A whole `signoff run` starts
about 26 ngspice processes on the 8 cores, so the configuration sets
`patience = 3`, which triples every time-out. The whole run took 45 min of
wall time and 343 min of CPU on 8 cores (`signoff run signoff/adc.toml` of
2026-12-23, before the DC edge fix described in `doc/failures.rst`). The
stdcell logic takes about 85% of the time of a DC run.
