Design failures
===============

Each entry gives what failed, its cause and the fix. The figures come from
``signoff sim`` runs of the named bench at the named corner on 2026-12-23,
except the leakage figures of single devices, which come from an ngspice
operating point of one device at ff_hot.

Comparator flipped 1 mV decisions at ff_hot
-------------------------------------------

The first comparator drove a NOR SR latch straight from the second-stage
latch nodes. It resolved 1 mV at tt and ss_cold, but at ff_hot with a 1.08 V
supply every 1 mV decision came out opposite to the one before. The NOR
inputs loaded the regenerating nodes with a capacitance that depended on the
state held in the SR latch, which biased the latch towards the other
decision by more than 1 mV.

Fix: a minimum inverter on each latch node, which is reset every cycle and
so loads it the same way whatever is held, followed by a NAND SR latch with
active-low inputs. Those inputs are high in reset, so the SR latch still
matches the reset level. A 0.1 mV input now resolves from the opposite
decision at ff_hot.

Operating point of the block runs failed
----------------------------------------

The first DC bench started every deck from an operating point. The held top
plates have no DC path, so ngspice needed gmin stepping, and after an
``alterparam`` and ``reset`` inside the bisection loop the operating point
failed with "timestep too small".

Fix: every DC bench deck starts with ``uic`` and ramps VDD, VREF and VCM
from zero in 2 ns. The logic is held in reset and the boot capacitors
charge before the first sample, so nothing depends on the initial state.

Held droop of 2 mV at ff_hot with the DAC at VCM
------------------------------------------------

The ``sampler`` bench holds the DAC at VCM for 833 ns with the inputs at
0.025 and 0.975 V. At ff_hot the differential droop was 2.0 mV, twice the
leakage budget. Each cross-coupled dummy has 0.95 V across it for the whole
hold and leaks 1.8 nA (2 um, 85 C), while the main switches see none.

A stack of two 4 um devices for the switch and for the dummy was tried. It
only lowered the droop to 1.7 mV, because the kit's lv NMOS shows little
DIBL and the middle node of the stack rises by only 77 mV. A longer channel
was no help either: at L = 0.3 um the off current at 0.95 V was 8.5 nA,
five times that at 0.13 um. The single 2 um switch was kept.

In a conversion the DAC moves after 83 ns and the dummy leakage then cancels
that of the main switch. The ``leakage`` bench switches the DAC as for code
26 and reads 0.28 mV over 833 ns at ff_hot on matched devices and at most
0.57 mV over 8 mismatch samples, within the 1 mV budget. That bench's own
row ``held_leakage`` now holds the budget.

Reset to VCM read 33 ns at ss_cold
----------------------------------

The first ``dac_settling`` bench held the top plate with a plain NMOS switch
from the bench itself, which is weak at ss_cold and made the reset of the
C8 bottom plate to VCM read 33 ns against the 25 ns budget. The bench now
holds the top plate through the real bootstrapped switch from a 50 ohm
source at VCM, and the reset reads 9.1 ns at ss_cold.

DC bench read VALID during the supply ramp
------------------------------------------

At ss_cold the first ``dc_fast`` run stopped with DOUT9 at 0.56 V, no logic
level. VALID had crossed half the supply at 2 ns, while VDD was still
ramping and the reset flops had not yet pulled it down, so the bench read
the outputs of a conversion that had not happened. The measurements of
TRACK, VALID and DOUT now start half a clock cycle before the first
tracking phase.

Slow DC runs timed out
----------------------

The first ``dc_slow`` run at tt was stopped by its 30 minute time-out. A
profile showed that the stdcell logic takes about 85% of the simulation
time, since every CLK edge costs a few dozen time points for all of its
2012 transistors, and the slow conversion is 60 CLK periods long. The DC
decks now start tracking 83 ns after power-up instead of 150 ns, stop
10 ns after the last VALID, and print on a 0.5 ns grid rather than 0.1 ns,
which no longer caps the time step below what the tolerances need. The
bench time-outs were set from the measured CPU time.

Top half of the DC set read one code low
----------------------------------------

The first ``dc_fast`` runs read the four upper inputs one code below their
aim at every corner (0.43 LSB endpoint error). The block run set the DAC
for the last comparison of code 995 to find the edge of code 996, but the
last comparison of 995 separates 994 from 995, because 995 is odd. The
upper edge, and with it every input above mid-scale, was placed 1 LSB low.

Fix: each edge is now taken at an odd code, where the last comparison
decides the step (27 and 997), and the inputs are placed from those.

DC sets spanned 92.5% of the full scale
---------------------------------------

The first DC sets were fixed codes from 27 to 996, 969 LSB apart. At tt,
with the block run's gain of 1.023, their end inputs were 1.850 V apart at
the pins, 92.5% of the 2.0 Vpp full scale against the 95% that the
specification asks for. The benches now place each input at the code centre
nearest to evenly spaced voltages from -0.95 to +0.95 V, round the two end
codes outward, and stop when the end inputs are less than 1.90 V apart. The
edges for the placement are taken at codes 15 and 1009.

Sampling switch overstressed at the start of tracking
-----------------------------------------------------

The new device-voltage figure of the ``sampler`` bench read 1.89 V from gate
to top plate on the main switch at ff_hot, against 1.65 V for lv devices.
When tracking starts, the gate is lifted to the new input plus the boot
voltage within 0.3 ns, while the top plate still holds the previous sample,
which near Nyquist lies up to 1 V away.

Fix: the bottom of the boot capacitor is now held at VSS for a short delay
after TRACK rises, through a NAND of TRACK and a delayed TRACK. The switch
first tracks with its gate at the boot voltage alone and is lifted only
once the top plate has followed. The first version of the delay used long,
narrow devices with no load, and the gate overlap of its PMOS kicked the
delayed node to 2.19 V when TRACK fell. A 25 fF cap_cmim on that node holds
the kick to 0.12 V above VDD. In a deck of one switch with a 1 V input step
the delay read 1.6 ns at ff_hot and 2.7 ns at ss_cold. The ``sampler``
bench now reads 1.45 V across a switch device at ff_hot and 1.54 V at
ss_cold, with SFDR at 82.2 and 75.7 dB.

KLU stopped a stdcell conversion run
------------------------------------

With ``.option klu`` in the conversion decks, one of the four runs of
``dc_fast_stdcell`` at tt stopped at 250 ns with "timestep too small" on the
clock input, and the other three went on. The stdcell decks kept ngspice's
default solver. On the ``dac_settling`` deck KLU gave the same figures but
took 41 s against 34 s, so that deck keeps the default solver too.

With the flow's final netlist in place of the Yosys netlist, KLU was tried
again (2026-12-25). All four runs of ``dc_fast_stdcell`` at tt finished, and
a run of two fast conversions read 185.810 uW against 185.808 uW with the
default solver, with the same codes and edges. The 1 MS/s power run read
58.095 uW against 58.094 uW in 1069 s of CPU against 1494 s. Both stdcell
benches now use KLU.

Switch sources broke the Metal2 area rule
-----------------------------------------

The first drawn switch row had 19 M2.d (minimum area) errors in the kit's
DRC. The single-finger source straps of the small switch groups were
0.21 x 0.3 um of Metal2. Each strap is now at least 0.6 um long.

Top-plate parasitic over its budget with the drawn array
--------------------------------------------------------

The first ``dc_fast`` run on the extracted array read a gain of 1.0348 at
tt, a top-plate parasitic of 3.5% against the 3% budget. The drawn array
adds 20.5 fF from TOP to the substrate (1.3%), and the converter still
carried the 25 fF top-plate wire estimate made before there was a
floorplan. With the array drawn, the route from each array to the
comparator and its sampler is about 70 um of TopMetal1, 6 fF at the kit's
extraction figures, so the estimate is now 10 fF on each top plate in the
converter and in every bench that stands in for it.

Stdcell fast set stopped at ff_hot
----------------------------------

In ``make corner-sets`` one of the four runs of the stdcell fast set at
ff_hot stopped at 334 ns with "timestep too small" on node vref, with
ngspice's default solver. It is a simulator failure and not a wrong code,
because the same deck rerun with ``.option rshunt=1e12`` finished and read
the aimed codes (``doc/corners.rst``). That set is not part of CI, which
co-simulates the logic at ff_hot. The option has not been added to the
benches yet, so the record keeps the failed run.

Mismatch samples of the fast set ran past the code range
--------------------------------------------------------

In the first CI run the row ``dc_linearity_fast_mismatch`` got no figure
from two of its three samples at tt. Their block runs found the converter
offset by -26 and +27 mV (about 14 LSB), so the input of +0.95 V, or of
-0.95 V, would have read code 1025, or -2. The set was placed about 0 V.
It is now placed about the converter's own mid-scale, the edge of code 512
from the block run, which leaves the nominal runs as they were and keeps a
sample's set inside the code range. The offset is reported untrimmed
(``offset_lsb``) and is not held to a limit.

Clock tree balancing missed the DAC-request budget
--------------------------------------------------

The first flow runs (``flow/run.sh`` with the stock clock tree settings,
2026-12-24) missed setup by 0.67 ns at the slow corner on the DAC
requests, which must reach their pins within 1.5 ns of their CLK edge. The
stock clock tree balanced latency, so it delayed the gated trees to match
the free-running one, and repair treated the gated clock as data for
``cmp_clk`` and put registers behind four buffers. The tree is now built
without latency balancing and from sg13g2_buf_8 alone (``flow/config.mk``).
Setup then closes at both corners, with the free-running and gated
registers about 0.6 ns apart, and hold still closes.

Model bench over its CPU budget
-------------------------------

The first ``model`` bench took about 7 CPU minutes a run at tt, against
5 (its decks rerun one by one with ngspice from the ``signoff sim`` run
folder, 2026-12-24), because its block runs were taken at the DC benches' settings. Now the
edges are found in 7 bisection steps over 24 LSB after 12 ns of boot
capacitor charge, the offset search takes 8 steps, the group steps are
45 ns apart with a 0.5 ns print step, and the tone run holds 12 samples.
The edges moved by less than 0.05 mV and the steps by less than 1e-7 V.
When the model later moved to measured parameters alone, the bench dropped
its edge decks, went back to the offset deck's 16 steps and took 25 tone
samples, and it took about 3.4 CPU minutes a run at tt (``signoff sim`` of
``model``, 2026-12-25).

Flow netlist over the 1 MS/s power
----------------------------------

With the flow's final netlist in the power runs, the converter drew
225.4 uW at 5 MS/s and 71.9 uW at 1 MS/s at tt, against 115.7 and 38.2 uW
with the Yosys netlist behind the macro's own input buffers. The clock
tree, the port buffers, the cloned clock inverters and 0.75 pF of
extracted wire were missing before. At 1 MS/s the free-running CLK still
runs at 60 MHz through its part of the tree. Three attempts on the flow,
each measured by ``dc_slow_stdcell`` at tt (``signoff sim``, 2026-12-24):

- clock tree of sg13g2_buf_8 alone, 30% utilisation: 71.86 uW, timing met
  at both corners;
- tree of buf_2 and buf_4, 30% utilisation: 61.74 uW (VDD 60.68 uW), but
  a reset recovery path missed setup by 8 ps at the slow corner;
- tree of buf_2 and buf_4, 50% utilisation: 60.06 uW (VDD 59.00, VREF
  1.16, VCM -0.09 uW), timing met at both corners.

The third stayed 0.06 uW over its limit. Most of what is left is the
flops' internal clock power (about 70 uW in the flow's own report at 5 MS/s
activity) and the clock tree. The tree also held seven dummy load cells
(four inv_2, two inv_4, one buf_2) that CTS hangs on light leaves to even
out their loads; with latency balancing off they only draw clock power, one
of them on the free-running branch. A fourth attempt left them out
(``-dont_use_dummy_load``) and raised the sink cluster diameter from 50 to
100 um, which left the tree's 15 buffers as they were:

- tree of buf_2 and buf_4, 50% utilisation, no dummy loads: 58.09 uW (VDD
  57.03, VREF 1.16, VCM -0.09 uW), setup and hold slack 0.033 and 0.294 ns
  at the slow corner, 0.893 and 0.124 ns at the fast one, no route
  violations.

This one is kept, and ``power_slow`` is met with 1.9 uW to spare.

Clock power cuts over the DAC-request budget
--------------------------------------------

With PD in place the flow closed setup with 0.037 ns to spare at the slow
corner. Three cuts of clock power were tried on top of it, each measured by
``make flow`` and the ``flow`` bench or by the ``logic`` bench (2026-12-25):

- the falling-edge flops' shared inverter ``u_gclk_inv`` held whole through
  the stock ``repair_clock_inverters`` (``set_dont_touch`` around that step
  only), so that CTS built a tree of its own behind it. The tree put two
  more buffers ahead of TRACK's fall and every DAC request, and setup missed
  by 0.142 ns at the slow corner (hold 0.230 ns; 0.815 and 0.091 ns at the
  fast corner);
- two sg13g2_lgcp_1 on the falling-edge clock, each clocking one half of
  the DAC flops only in the cycles in which it loads or clears. The gate and
  the two buffers that CTS hangs behind it added about 0.5 ns to the DAC
  requests, and setup missed by 0.185 ns at the slow corner on
  ``dac_up[2]`` (hold 0.294 ns; 0.800 and 0.124 ns at the fast corner);
- the SLOW synchroniser on the gated clock of the divider and VALID. That
  clock stops in PD, so a SLOW change made in PD reached the sequencer only
  after PD fell, and the first conversion after PD ran at the old pace 5 to
  7 CLK rises after the change: 55 failures in each view.

None was kept. The inverter is still cloned next to each falling-edge flop,
every DAC flop takes every falling edge of the gated clock, and SLOW is
synchronised on the free-running CLK.

Block supplies behind the VDD pin
---------------------------------

To read the power of each block, the power runs first fed every block from
the VDD pin through its own 0 V source. All five stdcell decks then stopped
with "timestep too small" between 1.98 and 2.19 ns, at the end of the
supplies' 2 ns ramp, each with trouble at node vref (``signoff sim`` of
``dc_fast_stdcell`` and ``dc_slow_stdcell`` at tt, 2026-12-25). The first
30 ns of the 1 MS/s deck ran in 38 s with one source, and had not finished
after more than two minutes with the five sense sources. Each block now has a supply source of
its own with the pin's waveform, and the VDD pin's power is their sum. The
bench's own output loads hang on a separate source, so they no longer count
as the macro's power. On the logic before power-down this read 58.10 uW at
1 MS/s, against 58.09 uW from the one-source deck of the last CI run.

With the separate sources, one of the four decks of the 5 MS/s set (the
logic before power-down) stopped with "timestep too small" at 250.2 ns in
a node of the logic. The same deck cut at 320 ns got past that point with
ngspice's default solver in place of KLU, and with ``rshunt=1e12``. The
stdcell and standby decks now run again with the default solver when KLU
stops, which changes no circuit. In the next run of the same set the rerun
of that deck read the aimed codes, and the set 184.73 uW against 184.76 uW
in the last CI run (``signoff sim`` of ``dc_fast_stdcell``, 2026-12-25).

Power-down over the 1 MS/s limit
--------------------------------

The first logic with PD drew 71.63 uW at 1 MS/s and 198.11 uW at 5 MS/s at
tt, of which the logic took 66.44 and 174.15 uW, against 58.10 and
184.73 uW before (``signoff sim`` of ``dc_slow_stdcell`` and
``dc_fast_stdcell``, 2026-12-25). ``power_slow`` failed by 11.6 uW. CTS had
built a tree of three sg13g2_buf_4 for the new gated clock of the divider
and VALID, four flops, beside the three on the CLK net, and every one of
them switched at 60 MHz in both modes. Now
only the gated clock of the sequencer and the DAC gets a tree
(``-clk_nets gclk``), and one sg13g2_buf_2 in the RTL (``u_clock_input``),
kept through the flow's buffer removal, drives the two gates and the four
synchroniser flops from the pin. That also took three buffers out of the
path from CLK to every DAC request, and setup slack at the slow corner rose
from 0.037 to 0.143 ns. With it the converter draws 58.11 uW at 1 MS/s
and 182.19 uW at 5 MS/s (same benches, 2026-12-25).

Standby power over its target
-----------------------------

In power-down with CLK running the logic must stay within 6 uW at tt. The
flops that must see CLK in power-down are the two PD synchroniser flops, and
the two SLOW synchroniser flops stay with them, so with the latches of the
two clock gates and the CLK input about 100 fJ a cycle is all that 6 uW
allows at 60 MHz. Three attempts, each read by the ``standby`` bench at tt
(2026-12-25):

- the first logic with PD, its CLK net on a tree of three buf_4:
  16.56 uW, of which the logic took 16.54 uW;
- the SLOW synchroniser on the gated clock of the divider and VALID, which
  stops in power-down: the logic bench failed (see above), so it was not
  simulated on transistors;
- no tree on CLK, one buf_2 at the pin (as kept for the 1 MS/s power):
  10.91 uW, of which the logic took 10.89 uW.

Each kit flop takes about 32 fJ a CLK cycle with its data still, 1.9 uW at
60 MHz, so the four synchroniser flops alone come to about 7.7 uW. Even with
SLOW synchronised only while the logic runs, which would also need two more
CLK cycles before the first conversion after power-down, the figure would
stay near 7 uW. The row stays open in ``signoff/pending`` with its best
figure of 10.91 uW.

Block-run decks moved out of the project root
---------------------------------------------

When the block-run decks were shared between the DC and model benches,
every deck was started in the run folder, so that decks writing their own
files would leave them there. The co-simulated decks find the logic's
Icarus image from the project root, so in ``signoff sim`` of ``dc_fast`` at
tt (2026-12-24) one run hung on "Unable to open input file" and the bench
failed. Decks now start in the project root unless the caller names a
folder, which only the model bench does.

Sampler tone run timed out in a whole run
-----------------------------------------

In the clean-clone CI run of 2026-12-24 that added the model bench, the
sampler's tone run at ss_cold had not finished when its 16 minute time-out
(8 minutes, doubled by ``patience = 2``) ran out, and ``sampler_sfdr`` and
``sampler_device_voltage`` gave no value there; every other row printed.
Alone, the run takes 275 s of CPU at ss_cold and 205 s at tt (``signoff
sim ... sampler``, 2026-12-24). In whole runs it had taken 11.7 and
15.4 minutes of wall time before, because the model bench's six corner
and supply points each start their seven decks at once and share the
8 cores with the converter runs. The bench's ``minutes`` went from 8 to 16, those of the
model bench from 8 to 10 (9.2 minutes measured in that run) and those of
``dac_weights`` from 6 to 8 (7.8 minutes measured). In the clean-clone CI
run that followed (2026-12-24), the sampler at ss_cold took 18.6 minutes
and the model bench at tt 5.7 minutes, and every row printed.

The error scan of the block decks read a figure as an error
-----------------------------------------------------------

The first ``dc_fast`` run at tt that measured its own model parameters
(``signoff sim``, 2026-12-25) stopped before the model ran with "model run
failed: loss.sp: leak_error_mv = 0.000105042". The block-run helper fails a
deck whose log holds "error" anywhere, to catch ngspice's messages, and the
``leakage`` deck prints its figure as ``leak_error_mv``. The scan now looks
for "Error" or "ERROR" as a word of its own.

A looser tolerance stopped a stdcell conversion
-----------------------------------------------

To cut CPU time the conversion decks were tried at reltol 1e-3, each deck
rerun by hand with ngspice from a ``signoff sim`` run folder (2026-12-25). On
the co-simulated decks it halved the Newton iterations (25951 against 49971
for two fast conversions at tt, 31739 against 56466 for one slow conversion
at ff_hot) and moved the top-plate difference at every decision by less
than 15 uV, with the same codes. At ss_cold, though, the first deck of the
fast set stopped at 5 ns with "timestep too small" in the delay search
(``make delay-search``, 2026-12-25). At reltol 5e-4 the same deck finished
on 31879 iterations against 49883 at 1e-4, with the top-plate difference
within 8 uV, so the co-simulated decks run at 5e-4, and a deck that still
stops is run again at 1e-4. A stdcell deck of the fast set at tt stopped at
175 ns at 1e-3, on the gate of the P sampler, so the stdcell decks stay at
1e-4. The stdcell power run at 1 MS/s finished at 1e-3 but read 57.79 uW
against 58.09 uW.

Corner sets timed out on a slower machine
-----------------------------------------

The CI run of 146c3c0 ended after 5,392 s with ``signoff/adc.toml`` at
SIGNOFF FAIL: its spec check failed, and its planted faults passed. The
commit changed only the README against 594eda1, whose clean-clone run here
had passed in 4,595 s. The planted faults took 649 s there against 494 s
here, so that machine ran about 1.3 times slower. In that run of 594eda1
the co-simulated fast corner sets had taken 43 to 44 minutes of wall time,
at the lowest priority behind the stdcell runs, against a time-out of 50
(25 minutes, doubled by ``patience = 2``), and the slow sets 45 to 46
against 60. The part of the output that CI keeps does not name the failed
item, so a time-out of those sets is the likely cause, not one read from a
report.

Fix: the ``minutes`` of ``dc_fast`` and ``dc_slow`` went to 50 and those
of ``sampler`` to 20. Doubled by patience, every bench's time-out is at
least 1.75 times the longest wall time of its runs in the clean-clone run
of c58889a (2026-12-26), where the slow corner sets took 56 minutes and
the fast ones 53. The spec
check also runs less: a corner searches its code edges over 4 LSB on each
side in 9 bisections instead of 32 LSB in 12, to the same 1/64 LSB (at tt
both edges came out as before to the microvolt); the power-down deck takes
the code edges of the 1 MS/s power run that starts it instead of finding
them again; the stdcell fast set no longer measures model parameters for a
model figure that no row judged; the model bench runs the weights deck as
three decks side by side; and ``signoff/cdac.toml`` runs while the flow
and the tests run.

A larger charge tolerance moved the top plates
----------------------------------------------

To cut CPU time further, one co-simulated deck of the fast set at tt (two
conversions) was rerun by hand with ngspice from a ``signoff sim`` run
folder with larger values of ``chgtol`` (2026-12-26), and the top-plate
difference at each comparator clock edge compared with the deck as it
stands. At 1e-13 the deck took 136 s of CPU against 238 s, with the same
codes, but the difference at the last five decisions moved by up to
210 uV (0.11 LSB), against 30 uV at 2e-14, which took as long as the
deck as it stands. At 4e-14 the deck took 198 s and moved it by 63 uV. An
edge deck at 1e-13 moved the edge of code 15 by 183 uV. The decks keep
ngspice's default charge tolerance.
