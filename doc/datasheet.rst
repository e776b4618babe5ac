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
synchronised by two flops and takes effect at the next conversion boundary.
The first conversion after reset is valid.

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
     - DOUT is complete half a CLK cycle before VALID rises and holds for a
       whole conversion
   * - DOUT and VALID output delay
     - at most 4.0 ns after the rising CLK edge at the slow corner (flow
       constraint)

Gain and offset
---------------

Gain and offset are not trimmed. The top-plate parasitic Cp attenuates the
DAC steps but not the sampled input, so the full scale is
2.0/(1 + Cp/C) Vpp, about 1.95 Vpp. The ``top_plate_parasitic`` row holds
Cp/C below 3%, which keeps the full scale above 1.94 Vpp. The converter's
offset at the nominal corners is a fraction of an LSB, but the comparator's
own offset spread from device mismatch is several mV (row
``comparator_offset_spread``), so a part can read several LSB of offset.
The ``dc_fast`` and ``dc_slow`` benches print the gain and offset of every
corner's block run.

Noise
-----

ngspice has no periodic noise analysis, so the comparator's input-referred
noise is a .noise estimate. The first stage is held at the middle of its
integration, and its input-referred density is weighted by sinc^2(pi f T),
with T the integration time from the clock edge to the point where the
integration nodes reach VDD/2 (``benches/model.tcl``). The kT/C noise of
the sampling capacitance is added in the model. The SNDR rows include
both.

Results
-------

Each figure below comes from the run named under the table. The last column
says whether it comes from the model, from the schematics with the DAC
half's extracted layout, or from the logic's flow.

.. results begin
.. results end

Plots
-----

The plots are made by ``doc/plots.py`` from what the benches print
(``make plots``).

.. image:: model_dnl_inl.png

DNL and INL of the model with the DAC steps measured on the extracted array
at tt, noise off, no mismatch draw.

.. image:: model_spectrum.png

The model's 4096-point tone at 5 MS/s, 0.5 dB below the measured full scale,
with kT/C and comparator noise, at tt.

.. image:: comparator_decision.png

Comparator decision time against differential input at tt.

.. image:: power_split.png

Power by supply at tt, from the converter runs with the logic as stdcell
transistors.

.. image:: cdac_side.png

Layout of one DAC half (``cdac_side``): 16 x 16 units at 3.6 um pitch inside
a dummy ring, with the switch row and its stdcell drivers below.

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
