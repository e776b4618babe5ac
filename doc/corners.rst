Corners, crossings and long runs
================================

Every converter row runs in CI at tt, ss_cold and ff_hot (``signoff run
signoff/adc.toml``). The runs below are too long for CI or lie outside its
three corners. Each is a make target, and its figures here come from the
run named with it, on 2026-12-24.

Crossings
---------

``make crossings`` runs the four shortest block benches once at every
crossing of process, supply, temperature and passives that the
specification's ranges allow beyond the three corners, from
``sweeps/crossings.toml``: ss at 85 C and 1.08 V (``ss_hot_low``), ff at
-40 C and 1.32 V (``ff_cold_high``), ff at 85 C and 1.08 V
(``ff_hot_low``), sf and fs at 1.08 V cold and hot, ss with bcs passives
(``ss_cold_bcs``) and ff with wcs passives (``ff_hot_wcs``). The sf and fs
corners pit the PMOS VREF switch against the NMOS ground and VCM switches,
and the comparator's PMOS reset against its NMOS pair. Every block met
every row at every crossing, so no row was added and none is pending.

The DAC benches ran on the extracted ``cdac_side`` and the others on
schematics. The ``sampler`` runs at ``ss_hot_low``, ``ff_cold_high``,
``ff_hot_low``, ``sf_cold`` and ``sf_hot`` were made before that bench
gained its 10 fF top-plate wire load. The held-leakage figures come without device
mismatch, which the CI row adds at ff_hot.

.. list-table::
   :header-rows: 1

   * - row
     - ff_cold_high
     - ff_hot_low
     - ff_hot_wcs
     - fs_cold
     - fs_hot
     - sf_cold
     - sf_hot
     - ss_cold_bcs
     - ss_hot_low
   * - comparator_decision
     - 0.32515 ns
     - 0.46416 ns
     - 0.3455 ns
     - 0.65007 ns
     - 0.59556 ns
     - 0.62921 ns
     - 0.60078 ns
     - 0.78757 ns
     - 0.77897 ns
   * - dac_c8_settling
     - 3.7902 ns
     - 3.8736 ns
     - 4.1213 ns
     - 4.11 ns
     - 4.1643 ns
     - 4.0456 ns
     - 4.0515 ns
     - 4.1035 ns
     - 4.3974 ns
   * - dac_reset_settling
     - 4.2363 ns
     - 5.9308 ns
     - 5.1271 ns
     - 5.5809 ns
     - 6.3153 ns
     - 6.6151 ns
     - 7.0039 ns
     - 7.165 ns
     - 7.729 ns
   * - held_leakage
     - 0.0019958 mV
     - 0.238236 mV
     - 0.218908 mV
     - 0.00262606 mV
     - 0.108929 mV
     - 0.00283614 mV
     - 0.0133404 mV
     - 0.00325631 mV
     - 0.00210084 mV
   * - sampler_sfdr
     - 82.15 dB
     - 81.37 dB
     - 83.64 dB
     - 78.25 dB
     - 80.87 dB
     - 76.62 dB
     - 79.6 dB
     - 75.31 dB
     - 78.64 dB
   * - sampler_device_voltage
     - 1.5104 V
     - 1.3595 V
     - 1.453 V
     - 1.4466 V
     - 1.3839 V
     - 1.4873 V
     - 1.4306 V
     - 1.5187 V
     - 1.4584 V

Whole-converter sets with stdcell logic
---------------------------------------

In CI the DC sets at ss_cold and ff_hot co-simulate the logic in Icarus.
``make corner-sets`` runs the same sets with the logic as the kit's stdcell
transistors instead, from ``sweeps/corners.toml``.

.. list-table::
   :header-rows: 1

   * - set
     - ss_cold
     - ff_hot
   * - 8 inputs at 5 MS/s
     - 0.5 LSB, every code as aimed (13 to 1010, 1.902 V)
     - no figure: run 3 of 4 (inputs 7 and 8) stopped at 334 ns with
       "timestep too small" on node vref
   * - 4 inputs at 1 MS/s
     - 0.5 LSB, every code as aimed (13 to 1010, 1.902 V)
     - 0.5 LSB, every code as aimed (12 to 1011, 1.900 V)

A set read as aimed scores 0.5 LSB, because each conversion is scored by
the farthest that its reading allows it to lie from the endpoint line. The
ff_hot fast set is a simulator failure, not a wrong code: the three runs
that finished read their codes as aimed, and run 3 alone, rerun by hand
from its deck with ``.option rshunt=1e12`` added (1 Tohm from every node to
ground, 0.5 pA on a held top plate), finished and read 868 and 1011, the
codes aimed at. The make target does not carry that option. The two ss_cold sets ran on
the drawn array before its last weight balance, which moved no group by
more than 0.12 LSB, and the ff_hot sets on the final array.

DAC-request delay
-----------------

``make delay-search`` runs the co-simulated 8-input fast set at ss_cold with
longer DAC-request delays, in coarse steps up to the first miss and then by
halving the gap. The delay is the logic's ``dac_delay`` parameter. The
buffers and bridges behind it add about 0.35 ns at tt, so the 1.15 ns of the
CI runs stands for 1.5 ns at the DAC drivers. The set converts the code
centres 13, 128, 255, 256, 767, 768, 896 and 1010 at ss_cold, so each major
carry is converted from both sides (``make delay-search``, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - dac_delay
     - endpoint score at ss_cold
     - codes
   * - 2.15 ns
     - 0.5 LSB
     - all as aimed
   * - 3.15 ns
     - 0.5 LSB
     - all as aimed
   * - 4.15 ns
     - 0.5 LSB
     - all as aimed
   * - 4.65 ns
     - 1.5 LSB (missed)
     - 255 for 256 and 768 for 767
   * - 5.15 ns
     - 1.5 LSB (missed)
     - 255 for 256 and 768 for 767

The first codes to fail are the two at the C8 carry, 256 and 767, each
read one code further from mid-scale, because the C8 step has not settled when
b8 is decided. They fail at a delay of 4.65 ns, about 5.0 ns at the DAC
drivers, and the set still converts at 4.15 ns, about 4.5 ns at the
drivers. The margin over the 1.5 ns budget that the flow's SDC holds is
therefore 3.0 ns, with the first failure 3.0 to 3.5 ns beyond the budget.

The search recorded before this one placed its inputs 42 codes or more from
the major carries and read every code as aimed up to 5.65 ns. That margin
came from the inputs' distance to the carries, not from the C8 settling,
so it overstated the margin by about 1.5 ns.
