Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case
and changed the plan. The last column names the test or run that covers it
now. A later reading of the plan added two cases (R1 and R2), which were
simulated where the design allows. Their figures come from ``signoff sim``
and ``signoff run`` of the named benches on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - ss_cold, 1.08 V, -40 C: minimum-length VCM switches have a threshold
       near the 0.58 V of gate drive, so the C8 step (whose charge returns
       through the unmoved groups) settles with tau near 15 ns and the reset
       to VCM near 30 ns.
     - high
     - VCM switches are NMOS with L = 0.5 um (10 kohm um at ss_cold against
       71 at L = 0.13 um), 0.25 um of width per unit, scaled with the group.
     - own rows ``dac_c8_settling`` (6.8 ns) and ``dac_reset_settling``
       (25 ns) on the ``dac_settling`` bench at every corner;
       ``dc_fast`` and ``dc_slow`` at ss_cold
   * - DR2
     - ff_hot, slow mode: an off sampling switch with its input near a rail
       leaks 13 to 20 nA, 7.5 mV over 833 ns on 1.6 pF.
     - high
     - An always-off dummy of equal size from each top plate to the opposite
       input turns the leak into common mode.
     - ``sampler`` bench prints the held differential droop over 833 ns at
       every corner; own row ``held_leakage`` at ff_hot with mismatch;
       ``dc_slow`` at ff_hot
   * - DR3
     - A top-plate parasitic of 1 to 3% shrinks the DAC steps against the
       sampled input, so a model without it reads the end codes up to
       15 LSB off and clips a 2.0 Vpp tone.
     - high
     - The DC benches measure the gain at each corner in their block run and
       print it. The model takes Cp/C from the sum of the group steps
       measured on the extracted array at the corner, and sets its tone
       0.5 dB below the full scale that they give.
     - ``dc_fast`` and ``dc_slow`` print ``gain`` and ``model_error_lsb``
       (rows ``model_agreement_fast`` and ``model_agreement_slow``); the
       ``model`` bench prints ``full_scale_vpp`` with ``sndr_db``
   * - DR4
     - ss_cold, 1.08 V: a minimum-length NMOS input pair sits below threshold
       at 0.5 V and needs about 14 ns. An NMOS double tail resets its
       outputs low, so a NAND latch on them loses the decision in reset.
     - high
     - Input pair at L = 0.5 um. The latch nodes drive inverters, and the
       NAND SR latch sees active-low inputs that are high in reset.
     - ``comparator`` row at 1.08 V on every corner; the bench prints a
       figure only when both decisions survive the reset phase; planted
       fault ``comparator_latch``
   * - DR5
     - A slow DC run of about 310 CLK periods takes 45 to 65 min.
     - high
     - No discarded conversion; each DC set is spread over up to four
       parallel runs from reset, at reltol 1e-4.
     - CPU times in the README; CI wall time
   * - DR6
     - An ideal quantiser with 8 evenly spaced inputs lies up to 0.86 LSB
       from its endpoint line (0.67 LSB for 4 inputs).
     - medium
     - The DC benches find two code edges by bisection on the last
       comparison, at odd codes where that comparison decides the step, and
       place the inputs at code centres.
     - ``tests/test_endpoint.tcl`` (0.857 and 0.667 LSB off centre, under
       0.1 LSB at centres); ``dc_fast`` and ``dc_slow``
   * - DR7
     - With the comparator clocked in every cycle, its reset edge falls on
       the sampling edge and kicks about 0.4 LSB onto one top plate.
     - medium
     - The comparator clock gate is open only for cycles 2 to 11.
     - ``logic`` bench (no comparator clock edge while tracking or within
       1 ns of a track edge, row ``logic_bench``); ``dc_fast``
   * - DR8
     - A VALID flop on the gated clock stays high for five CLK periods in
       slow mode.
     - medium
     - VALID comes from a flop on the free-running CLK.
     - ``logic`` bench (VALID exactly one CLK cycle wide in both modes and
       across SLOW changes at every divider phase, row ``logic_bench``)
   * - R1
     - ff_hot, slow mode, VINP 0.025 V and VINN 0.975 V: after the sample
       each cross-coupled dummy has 0.95 V across it until C8 moves, and a
       Vth mismatch of the dummy against the switch spoils the cancellation
       later in the conversion.
     - high
     - Held as planned for now. The 2 um switch leaks 1.8 nA at 0.95 V and
       85 C, not the 10 to 20 nA of a 3 to 5 um switch, so the first 83 ns
       cost about 0.2 mV. With the DAC switching as in a conversion, the
       leakage error over 833 ns is 0.28 mV on matched devices and at most
       0.57 mV over 8 mismatch samples. With the DAC held at VCM for the
       whole 833 ns the droop is 2.0 mV, which no conversion sees. A
       stacked switch (two 4 um devices in series, and the same for the
       dummy) was tried and only lowered that droop to 1.7 mV, because this
       kit's lv NMOS shows little DIBL.
     - own row ``held_leakage`` (``leakage`` bench, ff_hot, 8 mismatch
       samples, 1 mV); ``sampler`` prints the droop with the DAC at VCM
   * - R2
     - Layout edge and strap differences leave C8 0.35% light on both
       sides. Codes 511 and 512 are then 0.1 LSB wide, while a model with
       ideal group weights and random mismatch reports nearly full DNL
       yield, and the DC rows still pass.
     - high
     - The ``dac_weights`` bench moves each group alone on the extracted
       array at reltol 1e-6 and prints each group's error against its share
       of the full scale and the DNL that the measured steps give. The model
       will take these steps as its group weights and draw the random
       mismatch around them.
     - ``dac_weights`` bench on the extracted array at every corner, own row
       ``dac_systematic_dnl`` (0.2 LSB); the ``model`` bench takes the
       measured steps as its group weights (``model_dnl_yield``, and its
       ``systematic_dnl_lsb``)

Review of the extended plan and of the first landing
----------------------------------------------------

The plan gained the co-simulated logic, the drawn DAC, the model, the logic
bench and flow, and a CPU budget. One reading of the extended plan found
DR9 to DR12, and a reading of the landed circuits and benches found DR13 and
DR14. The repairs of the first landing that the same reading asked for are
listed after them (L1 to L6).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR9
     - The kit's Verilog cells have no delay, so co-simulated DAC requests
       move 0.15 ns after the edge. A real 2.3 ns route to the C8 driver at
       ss_cold leaves the DAC 6.0 ns, and b8 goes wrong near codes 256 and
       768, while the co-simulated set passes.
     - high
     - The co-simulated DAC requests arrive 1.5 ns after their edge, the
       logic's budget at ss_cold, while TRACK and the comparator clock keep
       0.1 ns. The flow's SDC will hold the real logic to the same 1.5 ns.
     - ``dc_fast`` and ``dc_slow`` at ss_cold; ``make delay-search``
       (with the carry codes in the set it converts up to 4.15 ns and
       fails at 4.65 ns, at codes 256 and 767, see ``doc/corners.rst``);
       ``flow_setup_slow``, whose SDC holds every DAC
       request, TRACK and the comparator clock to 1.5 ns after its edge at
       the slow Liberty with the 5% derate
   * - DR10
     - The stdcell power runs drove every clock pin from the 50 ohm CLK
       source, so the clock net's charge was not counted at VDD.
     - medium
     - The power runs take the flow's final netlist, with its clock tree,
       port buffers and one capacitor for each net's extracted wire
       capacitance, in place of the Yosys netlist and the macro's own input
       buffers. The co-simulated logic keeps sg13g2 input buffers on VDD.
     - ``power_fast`` and ``power_slow`` on ``dc_fast_stdcell`` and
       ``dc_slow_stdcell``, which print the split by supply
   * - DR11
     - A 0.1% target per group lets C8 and the rest sit 0.26 LSB apart, a
       systematic mid-code DNL of 0.51 LSB, and with comparator noise in the
       transition levels every draw fails.
     - medium
     - The steps are measured at reltol 1e-6 and the systematic DNL that
       they give is held to 0.2 LSB. The model computes each draw's
       transition levels with noise off.
     - own row ``dac_systematic_dnl`` on the extracted array;
       ``tests/test_weights.tcl``; ``tests/test_linearity.tcl``;
       ``model_dnl_yield`` and the ``model`` bench's
       ``systematic_dnl_lsb``
   * - DR12
     - The stdcell sets at tt, six co-simulated corner sets, the block
       benches, the model points, the analog configuration, the flow and
       the mismatch samples come to 270 to 300 CPU minutes.
     - medium
     - ``dc_slow_stdcell`` converts one input, at code 511. The corner sets
       co-simulate the logic, and the mismatch rows use 3 and 5 samples.
       The full stdcell sets at ss_cold and ff_hot run outside CI
       (``make corner-sets``). The ``model`` bench keeps its block runs
       short (see the design failures) to stay near 5 CPU minutes a run.
     - CPU time of every bench and CI wall time in the README
   * - DR13
     - ``dac_settling`` stepped C8 on one half and held that plate to
       0.25 LSB. In the converter the two halves step in opposite
       directions and their tails add, so the comparator could see 0.5 LSB
       while the row passed.
     - high
     - Both halves step as in a conversion, each behind its own sampler,
       and the bench holds the top-plate difference.
     - ``c8_settling`` in ``signoff/cdac.toml`` on the extracted array; own
       row ``dac_c8_settling``
   * - DR14
     - With every input at a code centre, the endpoint line runs through the
       aimed codes, so a conversion one code off printed 0.9999 against the
       1 LSB rows. A comparator that flips 1 mV decisions at 1.2 or 1.32 V
       moved only b0 and passed too.
     - high
     - Each conversion scores its code's distance from the line plus
       0.5 LSB, so a set read as aimed scores 0.5 and any miss fails. An own
       comparator row runs at each corner's own supply.
     - ``tests/test_endpoint.tcl`` (a set read as aimed scores 0.5, a miss
       inside the set 1.5, a miss at either end above 1); dc rows; own row
       ``comparator_decision_supply``
   * - L1
     - The DC sets spanned 969 LSB, 1.850 V at the pins at tt, 92.5% of the
       full scale against 95%.
     - high
     - Inputs at the code centres nearest to evenly spaced voltages from
       -0.95 to +0.95 V about the converter's own mid-scale, end codes
       rounded outward; the bench stops when the end inputs are less than
       1.90 V apart.
     - ``tests/test_endpoint.tcl`` (set placement at gain 1.000 and 1.023,
       and with a 14 LSB offset); the DC benches print ``span_v``
   * - L2
     - Signoff does not check voltages across devices, and the bootstrapped
       switch lifts its gate to about 2.0 V at ff_hot.
     - high
     - The ``sampler`` bench prints the largest gate-source, gate-drain and
       drain-source voltage of every device in the switch over the tone
       run. It read 1.89 V, and the switch was mended (see the design
       failures).
     - own row ``sampler_device_voltage`` (1.65 V) at every corner
   * - L3
     - Every DC run used ngspice's default sparse solver.
     - low
     - The co-simulated conversion decks use KLU. The stdcell decks keep
       the default solver, because KLU stopped one of them (see the design
       failures).
     - ``dc_fast`` and ``dc_slow``
   * - L4
     - Empty text labels in ``bootstrap_switch``, and every group note in
       ``cdac_side`` gave the C8 reason.
     - low
     - Empty labels removed; one note for the scaling rule and a reason for
       each group.
     - reading the schematics
   * - L5
     - ``make`` converted correctly but ended in an error, because
       ``signoff sim`` of ``dc_fast`` found no model figure.
     - medium
     - ``make`` runs ``dc_fast_stdcell``, whose rows are all built.
     - ``make`` on a clean clone
   * - L6
     - The stdcell logic took most of the corner runs, so every time-out
       had been tripled.
     - low
     - The corner sets co-simulate the logic, and ``patience`` was lowered.
     - CI wall time in the README

Findings while building the model, the logic bench and the flow
---------------------------------------------------------------

These were found while the model, the logic bench and the flow were built
and run (``signoff sim`` of the named benches at tt and ss_cold,
2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M1
     - A planted fault that cuts the comparator's integration capacitors
       would not move a model row. The .noise estimate is 0.31 mV at tt,
       and it grows only as the square root of the shorter integration
       time, to about 0.55 mV, which leaves the model's SNDR near 58 dB
       against 55 dB.
     - medium
     - The model fault is aimed at the sampler instead: a boot capacitor
       drawn 10 x 2 um lifts the switch gate too little, and the model's
       SNDR reads 56.1 dB at tt and 42.0 dB at ss_cold.
     - planted fault ``sampler_boot_capacitor`` on ``model_sndr``
   * - M2
     - The flow's netlist, with its clock tree, port buffers, cloned clock
       inverters and 0.75 pF of extracted wire, draws far more than the
       Yosys netlist did. The power runs read 225.4 uW at 5 MS/s and
       71.9 uW at 1 MS/s, against 115.7 and 38.2 uW.
     - high
     - The tree is built of buf_2 and buf_4 on 50% rows without the dummy
       load cells that CTS adds, which brings the 1 MS/s run to 58.09 uW
       at tt (``signoff sim`` of ``dc_slow_stdcell``, 2026-12-24).
     - ``power_fast`` and ``power_slow`` on the flow's netlist; the
       attempts are recorded in the design failures
   * - M3
     - Without latency balancing, the free-running and gated registers sit
       about 0.6 ns apart, so a hold miss between the two domains would not
       be repaired by the tree.
     - medium
     - Hold is timed at both corners after routing with the extracted
       wire capacitance.
     - ``flow_hold_slow`` and ``flow_hold_fast``
   * - M4
     - Two logic faults passed the logic bench: SLOW taken without its
       synchroniser, which only moves the CLK edge at which a change takes
       effect, and VALID one CLK cycle late in fast mode, which is still
       one cycle wide and carries the right code.
     - low
     - The bench holds both to the cycle. A conversion that starts at the
       third CLK rise after a SLOW change or later runs at the new pace,
       one that starts at the first or second at the old pace, and the
       stimulus starts conversions at each of those rises in both
       directions. VALID must rise exactly one CLK period after the tenth
       comparator pulse, and DOUT may change only between that pulse and
       the VALID rise.
     - ``logic_bench``; planted faults ``logic_slow_unsynchronised`` and
       ``logic_valid_late``

Review of the model, the benches and the power runs, and of the plan for stages 4 to 6
--------------------------------------------------------------------------------------

A reading of the landed model, its block fits, the DC benches, the corner
records and the power runs found that three checks could not fail on their
own (DR15 to DR18). A reading of the extended plan for the power cuts, the
power-down pin, the drawn leaves and the CPU target found DR19 to DR24.
The figures below come from ``signoff sim`` of the named benches and from
``make test`` on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR15
     - The DC benches ran the model fitted to the same two code edges that
       placed their inputs, so it was an ideal quantiser that read the
       aimed codes whatever it did with the group weights, Cp, offset or
       droop. A model with C8 1% off still agreed.
     - high
     - The co-simulated DC benches measure their corner's group steps
       (``dac_weights`` deck), the comparator offset (``comparator_offset``
       deck) and the held-charge loss over a slow conversion (``leakage``
       deck) beside the conversions, and run the model on those alone, with noise and
       mismatch off. Cp/C comes from the sum of the steps. The edges only
       place the inputs.
     - ``model_error_lsb`` in ``dc_fast`` and ``dc_slow``;
       ``tests/test_agreement.tcl`` on the recorded ``dc_fast`` run at tt:
       0 LSB as measured, 3 and 2 LSB with the C8 step 1% heavy and light,
       13 LSB with Cp left out
   * - DR16
     - The sampler's distortion was fitted on 12 held samples that reached
       62% of the peak, so the model's sampler was about 7 dB worse in HD3
       than the ``sampler`` bench at ss_cold, and the model's SFDR read
       70.0007 dB against the 70 dB stretch row.
     - high
     - The fit takes the first 25 held samples of the sampler bench's own
       tone, which reach 100% and 99.5% of the peak, by least squares on a
       constant and the first three harmonics in phase and quadrature. The
       model's second and third order terms reproduce the fitted HD2 and
       HD3 in magnitude. At ss_cold the fit gives -75.61 dBc of HD3 against
       -75.75 dBc from the 64-point record, and the model's SFDR reads
       75.45 dB.
     - own row ``distortion_agreement_db`` (1 dB); ``sampler`` and
       ``model`` print their HD2 and HD3 side by side in the datasheet;
       ``tests/test_block_fits.tcl`` fits the recorded ss_cold tone
   * - DR17
     - The droop was a loss in the fit, negated in the model's parameters,
       so the model's held charge grew. The kT/C noise used 256 x 6.3 fF at
       every corner. The model bench's offset search had 8 steps and
       printed -0.1165 mV, its bracket midpoint, at every corner.
     - medium
     - ``droop_v`` is the loss of a held +0.95 V over 160 ns, positive when
       the held difference falls, from the fit to the model. The model
       bench measures the top-plate capacitance of one half by an AC run
       (1.747, 1.901 and 1.592 pF at tt, ss_cold and ff_hot) and takes kT/C
       from it. The offset search keeps the deck's 16 steps (0.9 uV) and
       reads -0.0050, -0.0023 and -0.0105 mV at the three corners.
     - ``tests/test_model.tcl``: a recorded loss and a recorded growth each
       move the model's held voltage by the recorded amount;
       ``comparator_offset_mv`` and ``side_pf`` of the ``model`` bench
   * - DR18
     - The nearest DC inputs lay 42 codes from the major carries, so an
       unsettled C8 or C7 step could move no code, and the delay search
       tested something else.
     - high
     - The fast set converts the code centres 128, 255, 256, 767, 768 and
       896 between its ends, and the slow set 256 and 767. ``dac_settling``
       steps C7 one CLK cycle after C8 with C8 held, and reads 3.38, 3.89
       and 2.98 ns at tt, ss_cold and ff_hot. The delay search, run again
       with the new set, converts up to 4.15 ns of DAC-request delay and
       first fails at the C8 carry (256 and 767) at 4.65 ns, 3.0 ns or more
       beyond the 1.5 ns budget (``doc/corners.rst``).
     - ``dc_fast``, ``dc_slow``; own row ``c7_settling`` (6.8 ns);
       ``make delay-search``
   * - DR19
     - Power is 25.8 uW fixed plus 32.3 pJ a conversion, most of it in the
       logic's clocks, and the 1 MS/s row has 3% of margin.
     - medium
     - The power runs feed each block from its own supply source and print
       its power. The logic takes 52.9 of 58.1 uW at 1 MS/s and the
       samplers, DAC halves and comparator 4.1 uW. The single inverter
       root and the DAC gated by halves each missed setup at the slow
       corner, and SLOW on a gated clock failed the logic bench, so none
       was kept (``doc/failures.rst``). The CLK net and the divider's
       gated clock lost their trees of buf_4 instead.
     - ``power_slow``, ``power_fast`` and their stretch targets
       ``power_slow_target`` (45 uW) and ``power_fast_target`` (150 uW),
       with the split by block from ``dc_slow_stdcell`` and
       ``dc_fast_stdcell``
   * - DR20
     - A power-down gate ahead of the run gate adds 0.12 to 0.30 ns to every
       DAC request against 0.033 ns of setup slack at the slow corner.
     - high
     - PD joins the run gate's enable, and a second gate stops the divider
       and VALID. Setup slack at the slow corner read 0.037 ns with PD, and
       0.143 ns once the CLK tree was replaced by one input buffer.
     - ``flow_setup_slow``
   * - DR21
     - If PD stops the clock at the end of cycle 11, TRACK and VALID stay
       high through power-down; one edge earlier, the last conversion loses
       its VALID.
     - high
     - With PD taken the sequencer goes to IDLE at the end of cycle 11 with
       TRACK low, VALID is given, and both gates close after the edge that
       clears it. When PD falls the logic starts as after a reset release.
     - the ``logic`` bench's power-down cases (PD at every cycle and
       divider phase in both modes, RST_N and SLOW changed in power-down);
       planted fault ``logic_pd_gate_early``; own row ``power_down_wake``
       on transistors (the conversion in flight keeps its code, outputs
       stay low and DOUT holds, the first code after power-down is the new
       input's)
   * - DR22
     - End inputs fixed at codes 13 and 1010 lie 1.898 V apart at tt and
       1.896 V at ff_hot, below the 1.90 V that 95% of full scale needs.
     - high
     - Only the carry codes are fixed. The ends are rounded outward about
       the converter's own mid-scale until they lie 1.90 V apart or more
       (codes 12 and 1011 at tt and ff_hot).
     - the span check of ``dc_fast`` and ``dc_slow`` (``span_v``);
       ``tests/test_endpoint.tcl``
   * - DR23
     - A ``ref_decap`` row on the VREF dip after a C8 step cannot fail when
       the decap is missing.
     - medium
     - The row holds each net's capacitance from an AC run, in the work
       that draws ``ref_decap``.
     - not covered yet; ``ref_decap.toml`` and its planted layout fault
   * - DR24
     - A 10 uW fixed-power target lies below the six flops that must see
       the free-running CLK (11.5 uW).
     - medium
     - Targets of 45 uW at 1 MS/s and 150 uW at 5 MS/s, printed as stretch
       rows. PD put two more flops and a clock gate on the 60 MHz side.
       The power by block and the three attempts on the clocks are in the
       datasheet and ``doc/failures.rst``.
     - ``power_slow_target`` and ``power_fast_target``; ``standby_power``
       for the part that stays clocked in power-down

Findings while building the repairs
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - W1
     - ``dac_settling`` printed a negative C8 settling time, which passes
       its 6.8 ns rows, when the top-plate difference did not move at all,
       and a reset time of 0 when the bottom plate did not move.
     - medium
     - The deck prints no figure when a step or the reset is not seen, so
       the rows fail. The C7 step has the same guard.
     - ``dac_c8_settling``, ``c8_settling``, ``c7_settling``,
       ``dac_reset_settling``
   * - W2
     - ``distortion_agreement_db`` reads 0.0000 at every corner, because the
       model's terms are solved to reproduce the fitted HD3. The row checks
       the path from the fit to the model, not the fit.
     - low
     - The fit is held against the 64-point record of the ``sampler`` bench
       by a test on the recorded ss_cold tone (within 0.3 dB), and the
       datasheet shows both records by corner.
     - ``distortion_agreement_db``; ``tests/test_block_fits.tcl``
   * - W3
     - At DC the transistors read a 0.06% larger gain than the group steps
       give (Cp/C of 2.597% from the edges, 2.533% from the steps at tt).
       The model has no sampler gain term, so the ends of the DC sets sit
       0.3 LSB off their centres in the model.
     - low
     - None. The DC inputs at code centres leave 0.5 LSB, and the model
       reads every code of the sets as the transistors do.
     - ``model_error_lsb`` at every corner
   * - W4
     - In a mismatch sample the block decks draw other devices than the
       conversion runs, because ngspice draws mismatch in instance order
       (a comparator offset of 2.79 mV alone read -12.30 mV with the
       samplers and DAC halves placed ahead of it).
     - low
     - The DC benches check the model at the corners only and say so in a
       mismatch sample.
     - ``model_agreement_fast`` and ``model_agreement_slow`` at the corners
   * - W5
     - The comparator's 8.35 mV offset sigma at tt is 13 LSB at three sigma,
       past the 12 codes beyond each end of a 95% span; the datasheet said
       "several LSB".
     - low
     - The datasheet states it in LSB, with the headroom.
     - ``comparator_offset_spread``
