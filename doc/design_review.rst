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
       print it. The model is not built yet; it will take Cp from the same
       block run and set its tone 0.5 dB below the measured full scale.
     - ``dc_fast`` and ``dc_slow`` print ``gain``; the model agreement rows
       are pending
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
     - logic reset test (no comparator clock edge while tracking);
       ``dc_fast``
   * - DR8
     - A VALID flop on the gated clock stays high for five CLK periods in
       slow mode.
     - medium
     - VALID comes from a flop on the free-running CLK.
     - logic reset test (VALID one CLK cycle wide in both modes and across
       a SLOW change)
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
     - Not built yet. The model will take the settled step of every DAC
       group, measured on the extracted array at each corner, as its group
       weights, and draw the random mismatch around them.
     - pending: ``model_dnl_yield``, drawn ``cdac_side``, and the group
       weight measurement
