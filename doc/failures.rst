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
