Design failures
===============

Each entry gives what failed, its cause and the fix.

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
