bedrock-monitor-adc datasheet
=============================

The macro is a 10-bit successive-approximation ADC on IHP SG13G2 for the
diagnostics monitor of an optical transceiver. It converts a 2.0 Vpp
differential input at 5 MS/s in fast mode and 1 MS/s in slow mode, both from
one 60 MHz clock, and draws its reference from external VREF and VCM pins.
Both inputs are sampled on the top plates of two arrays of 256 cap_cmim
units by bootstrapped switches. The DAC switches tri-level around VCM, so
the top-plate common mode stays at 0.5 V through the conversion, and a
two-stage dynamic comparator with an SR latch makes one decision per CLK
cycle.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply VDD
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - VREF, VCM
     - 1.0 V and 0.5 V, each from a 50 ohm source
   * - input
     - 0 to 1.0 V on each of VINP and VINN, 2.0 Vpp differential at 0.5 V
       common mode, 50 ohm per side
   * - LSB
     - 1.953 mV at VREF = 1.0 V
   * - CLK
     - 60 MHz, CMOS levels
   * - sampling capacitance
     - 1.62 pF of array per input plus its top-plate parasitic

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - core and logic supply
   * - VREF
     - in
     - DAC reference
   * - VCM
     - in
     - bottom-plate common mode
   * - VINP, VINN
     - in
     - differential analog input
   * - CLK
     - in
     - 60 MHz conversion clock
   * - RST_N
     - in
     - asynchronous reset, active low, released synchronously
   * - SLOW
     - in
     - 0 for 5 MS/s, 1 for 1 MS/s
   * - PD
     - in
     - 1 for power-down, taken at a conversion boundary
   * - DOUT[9:0]
     - out
     - offset binary, 512 at 0 V differential
   * - VALID
     - out
     - high for one CLK cycle when DOUT is new

Operation
---------

A fast conversion takes 12 CLK cycles (200 ns). The input is tracked for 1.5
cycles and held on the falling CLK edge of cycle 1. In cycles 2 to 11 the
comparator decides once per high phase, b9 first, and the logic moves one
DAC group at the falling edge. The comparator clock is gated off while
tracking, so that no reset edge kicks the top plates at the sampling edge.
DOUT is loaded in the last cycle, b9 to b1 at its rising edge and b0 at
its falling edge, and VALID is high for the following CLK cycle.

In slow mode the logic's clock is gated to one CLK cycle in five, so a
conversion takes 60 CLK cycles (1 us) and the held charge must last 833 ns.
The comparator still has one 8.3 ns CLK high phase for each decision. SLOW is
synchronised by two flops and taken at a conversion boundary: counting the
rising CLK edges after a change of SLOW from 1, a conversion that starts at
the third edge or later runs at the new rate, and one that starts at the
first or second edge at the old rate. The first conversion after reset is
valid.

PD is synchronised in the same way and taken where a conversion ends:
counting the rising CLK edges after PD rises from 1, the first conversion
to end at the third edge or later is the last one, and it gets its VALID.
The logic then rests with TRACK, VALID, the comparator clock and every DAC
request low, so the bottom plates stay at VCM, and DOUT holds the last code.
Only the two PD flops, the two SLOW flops and the latches of two clock gates
stay clocked. The logic starts again at the third rising CLK edge after PD
falls, as after a reset release, and its first conversion samples after PD
fell and is valid. RST_N and SLOW may change in power-down; a reset clears
DOUT as at any other time.

Timing at the pins:

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - conversion, fast mode
     - 12 CLK cycles, 5 MS/s
   * - conversion, slow mode
     - 60 CLK cycles, 1 MS/s
   * - tracking, fast mode
     - 1.5 CLK cycles (25 ns)
   * - DOUT to VALID
     - VALID rises one CLK period after the last comparator pulse of its
       conversion. DOUT is complete half a CLK cycle before VALID rises and
       holds for a whole conversion
   * - DOUT and VALID output delay
     - at most 4.0 ns after the rising CLK edge at the slow corner (flow
       constraint)
   * - into power-down
     - the last conversion is the first one to end at the third rising CLK
       edge after PD rises or later, and it gets its VALID
   * - out of power-down
     - tracking starts at the third rising CLK edge after PD falls (46.9 ns
       after PD fell, 4 ns after an edge, in the ``standby`` bench at tt)

Gain and offset
---------------

Gain and offset are not trimmed. The top-plate parasitic Cp attenuates the
DAC steps but not the sampled input, so the full scale is
2.0/(1 + Cp/C) Vpp, about 1.95 Vpp. The ``top_plate_parasitic`` row holds
Cp/C below 3%, which keeps the full scale above 1.94 Vpp. The converter's
offset at the nominal corners is a fraction of an LSB, but the comparator's
own offset spread from device mismatch is 8.35 mV sigma at tt and 7.45 mV
at ss_cold (row ``comparator_offset_spread``, 30 samples at each corner in
the clean-clone CI run of 2026-12-25). At tt that is about 4.3 LSB,
so a part can read about 13 LSB (25 mV) of offset at three sigma, more than
the 12 codes that a span of 95% of full scale leaves beyond each end (codes
12 and 1011 at tt): one end of such a span then converts at code 0 or 1023,
and an input scaled to the top of the range needs that headroom. The DC
sets of a mismatch sample are placed about that sample's own mid-scale, so
the ``dc_linearity_fast_mismatch`` row does not show this offset.
The ``dc_fast`` and ``dc_slow`` benches print the gain and offset of every
corner's block run.

Noise
-----

ngspice has no periodic noise analysis, so the comparator's input-referred
noise is a .noise estimate. The first stage is held at the middle of its
integration, and its input-referred density is weighted by sinc^2(pi f T),
with T the integration time from the clock edge to the point where the
integration nodes reach VDD/2 (``benches/model.tcl``). The kT/C noise of
the sampling capacitance is added in the model, from the top-plate
capacitance of one DAC half measured by an AC run at each corner: 1.747 pF
at tt, 1.901 pF at ss_cold and 1.592 pF at ff_hot (``model`` bench in the
clean-clone CI run of 2026-12-25). The SNDR rows include both.

Distortion
----------

The sampler's distortion is measured twice. The ``sampler`` bench takes
the spectrum of its 64-point coherent record of a 2.0 Vpp tone at
2.421875 MHz (31/64 of 5 MS/s). The ``model`` bench fits the first 25 held
samples of the same tone and gives the model second and third order terms
that reproduce the fitted HD2 and HD3. HD2 lies near -110 dBc or below,
which is a few uV, so the two records differ there without consequence.
The figures come from the clean-clone CI run of 2026-12-25, at each
corner's own supply.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - sampler, 64-point record: HD2
     - -123.3 dBc
     - -114.0 dBc
     - -138.0 dBc
   * - sampler, 64-point record: HD3
     - -81.45 dBc
     - -75.75 dBc
     - -82.66 dBc
   * - sampler, 64-point record: SFDR
     - 81.45 dB
     - 75.75 dB
     - 82.66 dB
   * - model's sampler alone: HD2
     - -119.0 dBc
     - -107.6 dBc
     - -116.7 dBc
   * - model's sampler alone: HD3
     - -81.59 dBc
     - -75.61 dBc
     - -82.76 dBc
   * - model converter, 4096-point tone: SFDR
     - 81.01 dB
     - 75.45 dB
     - 82.25 dB

Power
-----

Power is the supply and reference power at the macro's pins at tt, 1.2 V
and 27 C, with the logic as the flow's final netlist in kit stdcell
transistors and its extracted wire capacitance. The benches feed each block
from a supply source of its own, so the VDD pin's power is split by block.
The 1 MS/s run converts one input at code 511, which draws the most
reference charge, and the 5 MS/s run is the mean over the eight inputs of
the fast DC set.

.. list-table::
   :header-rows: 1

   * - part
     - 1 MS/s, before
     - 1 MS/s
     - 5 MS/s, before
     - 5 MS/s
     - power-down, CLK running
   * - samplers
     - 0.27
     - 0.27
     - 0.89
     - 0.89
     - 0.00
   * - DAC P half
     - 1.37
     - 1.36
     - 6.10
     - 6.06
     - 0.01
   * - DAC N half
     - 1.04
     - 1.04
     - 5.77
     - 5.73
     - 0.01
   * - comparator
     - 1.46
     - 1.45
     - 7.30
     - 7.27
     - 0.00
   * - logic
     - 52.91
     - 52.94
     - 160.76
     - 158.34
     - 10.89
   * - VREF
     - 1.16
     - 1.16
     - 4.38
     - 4.37
     - 0.00
   * - VCM
     - -0.09
     - -0.09
     - -0.47
     - -0.47
     - 0.00
   * - total (uW)
     - 58.10
     - 58.11
     - 184.73
     - 182.19
     - 10.91

The columns marked "before" are the logic as it was before power-down was
added, with its CLK net on a tree of buf_4 (``signoff sim`` of
``dc_slow_stdcell`` and ``dc_fast_stdcell`` at tt, 2026-12-25). The other
columns are the logic with PD and with one CLK input buffer in place of that
tree (the same benches and ``standby`` at tt, 2026-12-25). The logic takes most of the power, and most of the
logic's power is the clocks of its flops (``doc/failures.rst``). VCM
delivers a little power back, because the bottom plates return charge
through it.

From the two rates, the converter draws about 27 uW that do not depend on
the conversion rate (the 60 MHz CLK side of the logic and leakage) and
about 31 pJ a conversion. With the model's SNDR of 60.06 dB at tt, the
effective number of bits is 9.68, and the Walden figure of merit
P / (2^ENOB f_s) is 44 fJ a conversion step at 5 MS/s and 71 fJ
at 1 MS/s. The SNDR is the model's, with the kT/C and .noise estimates, and
the power is the transistor runs'.

In power-down with CLK running the logic keeps the two PD and the two SLOW
synchroniser flops, the latches of two clock gates and the CLK input buffer
switching, 10.91 uW at tt. That is above the 6 uW of the own row
``standby_power``, which stays open after three attempts
(``doc/failures.rst``). With CLK stopped only leakage is left: 0.080 uW at tt,
0.010 uW at ss_cold and 3.82 uW at ff_hot (``standby`` bench,
``signoff sim`` at each corner, 2026-12-25).

DC linearity sets
-----------------

The DC rows convert fixed sets of DC inputs, each placed at a code centre
from two code edges that a block run finds at the corner. The fast set
(8 inputs at 5 MS/s) converts codes 128, 255, 256, 767, 768 and 896 between
its two ends, so each major carry is converted from both sides, and the
slow set (4 inputs at 1 MS/s) converts 256 and 767. The ends lie at least
1.90 V apart at the pins, 95% of the 2.0 Vpp full scale: codes 12 and 1011
at tt and ff_hot, and 13 and 1010 at ss_cold.

Results
-------

The table between the results markers, further down, holds every row of
the specification by corner. It is generated by ``tools/results_table.tcl``
from the whole ``signoff run`` of both configurations in the clean-clone
CI run of 2026-12-25 (commit 65423cb), and names that run under it. The rows of the logic
and the flow have no process corner; the table lists them under tt. The
table just below gives the main figures at tt with their sources, from
the same CI run:

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - corner
     - from
   * - model DNL yield, 500 draws
     - 100 %
     - tt at 1.08 V
     - model, block runs on the extracted DAC and schematic blocks
   * - model systematic DNL
     - 0.029 LSB
     - tt
     - model, measured steps of the extracted DAC
   * - model SNDR, -0.5 dBFS tone near 2.42 MHz
     - 60.06 dB
     - tt
     - model, with kT/C and the comparator's .noise estimate
   * - model SFDR
     - 81.01 dB
     - tt
     - model
   * - full scale used by the model
     - 1.951 Vpp
     - tt
     - model, from the group steps measured on the extracted DAC
   * - comparator noise, .noise estimate
     - 315 uV rms
     - tt
     - schematic
   * - model agreement, 8-input fast set
     - 0 LSB
     - tt
     - ``dc_fast``, transistors with co-simulated logic
   * - logic bench failures and unknown outputs after reset
     - 0 and 0
     - none
     - RTL and mapped netlist in Icarus
   * - route violations
     - 0
     - none
     - stock flow
   * - setup and hold slack, slow Liberty with 5% derate
     - 0.143 and 0.291 ns
     - slow
     - stock flow, after routing
   * - setup and hold slack, fast Liberty with 5% derate
     - 0.940 and 0.123 ns
     - fast
     - stock flow, after routing
   * - power at 1 MS/s
     - 58.11 uW (VDD 57.05, VREF 1.16, VCM -0.09)
     - tt
     - ``dc_slow_stdcell``, the flow's netlist as transistors

The power at 5 MS/s reads 182.19 uW at tt (VDD 178.29, VREF 4.37, VCM
-0.47 uW) in the same CI run, against its limit of 250 uW. The CI run read
the totals of the power table above, all but its "before" columns, and the
leakage figures again to the last digit.

.. results begin
.. list-table::
   :header-rows: 1
   :widths: 18 12 45 25

   * - row
     - limit
     - figures by corner
     - from
   * - power_slow
     - <= 60.0 uW
     - 58.11 uW at tt
     - transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance
   * - power_fast
     - <= 250.0 uW
     - 182.19 uW at tt
     - transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance
   * - conversion_typical
     - <= 1.0 LSB
     - 0.5 LSB at tt
     - transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance
   * - dc_linearity_fast
     - <= 1.0 LSB
     - 0.5 LSB at tt, 0.5 LSB at ss_cold, 0.5 LSB at ff_hot
     - transistors: cdac_side extracted, other blocks schematic, logic co-simulated
   * - dc_linearity_slow
     - <= 1.0 LSB
     - 0.5 LSB at tt, 0.5 LSB at ss_cold, 0.5 LSB at ff_hot
     - transistors: cdac_side extracted, other blocks schematic, logic co-simulated
   * - comparator_decision
     - <= 5.0 ns
     - 0.61772 ns at tt vdd=1.08, 0.7855 ns at ss_cold vdd=1.08, 0.45918 ns at ff_hot vdd=1.08
     - schematic
   * - sampler_sfdr
     - >= 66.0 dB
     - 81.45 dB at tt, 75.75 dB at ss_cold, 82.66 dB at ff_hot
     - transistors: cdac_side extracted, sampler and decoupling schematic
   * - model_dnl_yield
     - >= 99.0 %
     - 100 % at tt vdd=1.08, 100 % at ss_cold vdd=1.08, 100 % at ff_hot vdd=1.08
     - model, from block runs on transistors: cdac_side extracted, other blocks schematic
   * - model_sndr
     - >= 55.0 dB
     - 60.058 dB at tt, 60.4462 dB at ss_cold, 59.2867 dB at ff_hot
     - model, from block runs on transistors: cdac_side extracted, other blocks schematic
   * - model_sfdr
     - >= 70.0 (stretch) dB
     - 81.0065 dB at tt, 75.4523 dB at ss_cold, 82.2538 dB at ff_hot
     - model, from block runs on transistors: cdac_side extracted, other blocks schematic
   * - model_agreement_fast
     - <= 1.0 LSB
     - 0 LSB at tt, 0 LSB at ss_cold, 0 LSB at ff_hot
     - transistors: cdac_side extracted, other blocks schematic, logic co-simulated
   * - model_agreement_slow
     - <= 1.0 LSB
     - 0 LSB at tt, 0 LSB at ss_cold, 0 LSB at ff_hot
     - transistors: cdac_side extracted, other blocks schematic, logic co-simulated
   * - logic_bench
     - <= 0 
     - 0  at tt
     - RTL and gate netlist
   * - logic_reset
     - <= 0 
     - 0  at tt
     - RTL and gate netlist
   * - flow_routing
     - <= 0 
     - 0  at tt
     - routed layout of the logic
   * - flow_setup_slow
     - >= 0.0 ns
     - 0.1429 ns at tt
     - routed layout of the logic
   * - flow_hold_slow
     - >= 0.0 ns
     - 0.291 ns at tt
     - routed layout of the logic
   * - flow_setup_fast
     - >= 0.0 ns
     - 0.9396 ns at tt
     - routed layout of the logic
   * - flow_hold_fast
     - >= 0.0 ns
     - 0.1231 ns at tt
     - routed layout of the logic
   * - standby_power
     - <= 6.0 uW
     - 10.9087 uW at tt
     - transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance
   * - power_down_wake
     - <= 0 
     - 0  at tt
     - transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance
   * - power_down_leakage
     -  (stretch) uW
     - 0.07956 uW at tt, 0.01009 uW at ss_cold, 3.81908 uW at ff_hot
     - transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance
   * - power_slow_target
     - <= 45.0 (stretch) uW
     - 58.11 uW at tt
     - transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance
   * - power_fast_target
     - <= 150.0 (stretch) uW
     - 182.19 uW at tt
     - transistors: cdac_side extracted, other blocks schematic, logic from the flow's final netlist as stdcell transistors with its extracted wire capacitance
   * - dc_linearity_fast_mismatch
     - <= 1.0 LSB
     - 0.5 LSB at tt sample 1, 0.5 LSB at tt sample 2, 0.5 LSB at tt sample 3
     - transistors: cdac_side extracted, other blocks schematic, logic co-simulated
   * - sampler_sfdr_mismatch
     - >= 66.0 dB
     - 81.21 dB at tt sample 1, 81.38 dB at tt sample 2, 81.24 dB at tt sample 3, 81.34 dB at tt sample 4, 81.58 dB at tt sample 5
     - transistors: cdac_side extracted, sampler and decoupling schematic
   * - held_leakage
     - <= 1.0 mV
     - 0.187816 mV at ff_hot sample 1, 0.231828 mV at ff_hot sample 2, 0.0707985 mV at ff_hot sample 3, 0.362396 mV at ff_hot sample 4, 0.339391 mV at ff_hot sample 5, 0.307459 mV at ff_hot sample 6, 0.618699 mV at ff_hot sample 7, 0.00693279 mV at ff_hot sample 8
     - transistors: cdac_side extracted, sampler and decoupling schematic
   * - top_plate_parasitic
     - <= 3.0 %
     - 2.597 % at tt, 2.403 % at ss_cold, 2.679 % at ff_hot
     - transistors: cdac_side extracted, other blocks schematic, logic co-simulated
   * - comparator_decision_supply
     - <= 5.0 ns
     - 0.48418 ns at tt, 0.7855 ns at ss_cold, 0.33245 ns at ff_hot
     - schematic
   * - sampler_device_voltage
     - <= 1.65 V
     - 1.4829 V at tt, 1.5375 V at ss_cold, 1.4458 V at ff_hot
     - transistors: cdac_side extracted, sampler and decoupling schematic
   * - distortion_agreement_db
     - <= 1.0 dB
     - 0 dB at tt, 0 dB at ss_cold, 0 dB at ff_hot
     - model, from block runs on transistors: cdac_side extracted, other blocks schematic
   * - dac_c8_settling
     - <= 6.8 ns
     - 4.0295 ns at tt, 4.6854 ns at ss_cold, 3.5751 ns at ff_hot
     - transistors: cdac_side extracted, sampler and decoupling schematic
   * - c7_settling
     - <= 6.8 ns
     - 3.3822 ns at tt, 3.8873 ns at ss_cold, 2.9811 ns at ff_hot
     - transistors: cdac_side extracted, sampler and decoupling schematic
   * - dac_reset_settling
     - <= 25.0 ns
     - 4.9435 ns at tt, 7.9051 ns at ss_cold, 4.5268 ns at ff_hot
     - transistors: cdac_side extracted, sampler and decoupling schematic
   * - dac_systematic_dnl
     - <= 0.2 LSB
     - 0.0294 LSB at tt, 0.0266 LSB at ss_cold, 0.031 LSB at ff_hot
     - transistors: cdac_side extracted, sampler and decoupling schematic
   * - comparator_offset_spread
     -  (stretch) mV
     - 8.35068 mV at tt, sigma of 30 samples, 7.4509 mV at ss_cold, sigma of 30 samples
     - schematic
   * - c8_settling
     - <= 6.8 ns
     - 4.0283 ns at tt, 4.6858 ns at ss_cold, 3.5748 ns at ff_hot
     - transistors: cdac_side extracted, sampler and decoupling schematic

Generated by tools/results_table.tcl from the figures of signoff run signoff/adc.toml and signoff/cdac.toml in CI on a clean clone of 65423cb, 2026-12-25 (adc: SIGNOFF OPEN with standby_power pending, cdac: SIGNOFF PASS).

.. results end

Plots
-----

The plots are made by ``doc/plots.py`` from what the benches print
(``make plots``, 2026-12-25). The power plot holds the split by block and
pin of the two stdcell runs that the power table above names.

.. image:: model_dnl_inl.png

DNL and INL of the model with the DAC steps measured on the extracted array
at tt, noise off, no mismatch draw.

.. image:: model_spectrum.png

The model's 4096-point tone at 5 MS/s, 0.5 dB below the measured full scale,
with kT/C and comparator noise, at tt.

.. image:: comparator_decision.png

Comparator decision time against differential input at tt.

.. image:: power_split.png

Power by block and pin at tt, from the converter runs with the logic as
stdcell transistors. VCM gives back 0.5 uW at 5 MS/s and 0.1 uW at 1 MS/s.

.. image:: cdac_side.png

Layout of one DAC half (``cdac_side``): 16 x 16 units at 3.6 um pitch inside
a dummy ring, with the switch row and its stdcell drivers below. Each half
measures 142.08 x 100.85 um (14,329 um2), so the two halves take
0.0287 mm2 (``make layout``).

Layout rules measured
---------------------

Two of the kit's layout rules are measured on the drawn DAC half by
``tools/kit_rules.py``, because the kit's DRC deck does not report them as
written:

- LU.b: the farthest N+ point outside a well lies 6.9 um from a substrate
  tie, against 20 um.
- Spaces beside wide lines: the smallest are 0.27 um on Metal1, 0.75 um on
  Metal2, 0.40 um on Metal3, 0.46 um on Metal4 and 0.40 um on Metal5. No line
  is wider than 10 um and there is no TopMetal2.

Integration
-----------

- VREF and VCM need sources of 50 ohm or less. The macro's ``ref_decap``
  holds them during the DAC steps.
- The inputs are sampled directly onto the arrays, so the driver sees
  1.6 pF per side switched in at the start of each tracking phase and must
  settle in 25 ns in fast mode.
- DOUT and VALID are launched by the macro's own clock tree and meet a
  user register on the next rising CLK edge with the flow's 4 ns output
  budget.
