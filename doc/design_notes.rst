Design notes
============

Each entry is a failure met while building the macro, with its cause and
the fix. Figures name the run that gave them and say whether they come from
the schematic (leaf cells as drawn in xschem, no layout) or from a model.

Leaf netlists came out empty
----------------------------

xschem wrote each leaf cell as a top-level deck with no ``.subckt`` wrapper,
and on a machine with an empty HOME it exited 1 without writing anything.
The Makefile now creates ``$HOME/.xschem`` first and netlists with
``set top_is_subckt 1``, so every leaf becomes a subcircuit whose ports follow
the order of its pin instances. ``set undo_type memory`` avoids the failures
seen when many netlists start in the same second.

The macro took hours to simulate
--------------------------------

The first tt run of ``pattern`` had not finished after 15 minutes, and a
216 ns ``wake`` run had not finished after 12. A copy of the pattern deck cut
to 160 ns showed where the time went:

===============================================  ==========
Setting (ngspice 45, one thread)                 Wall time
===============================================  ==========
as run by default, netlist set-up only           390 s
``set ng_nomodcheck``, Sparse, 0.1 ns step       255 s
``set ng_nomodcheck``, KLU, 0.1 ns step          107 s
``set ng_nomodcheck``, KLU, 1 ns step            41 s
===============================================  ==========

Each kit FET is a subcircuit with its own binned models, and checking the
model parameters of some 4,000 of them took six and a half minutes before
the first time step. The transient step also caps the largest internal step,
so 0.1 ns forced at least 350 steps through every quiet 35 ns low phase.
``signoff/awaro.toml`` now sets ``ng_nomodcheck`` and KLU for every bench,
and the whole-macro decks use a 1 ns step. On ``column_read`` at tt the
coarser step moved the sample delay by 0.26 ns (16.96 to 16.70 ns) and the
separation by 10 mV, so ``column_read`` keeps its 0.05 ns step.

Every run of the macro also holds about 3.2 GB, because each FET instance
carries its own copy of the binned models. ``make test`` therefore bounds
the number of parallel runs by the free memory.

Sample edge later than 15 ns after RWL
--------------------------------------

The register is meant to sample 15 ns after RWL rises. In ``column_read``
(schematic) the sample edge came 16.96 ns after RWL at tt, 15.90 ns at
ff_hot and 22.38 ns at ss_cold. The replica path starts from the early PCLK
and so skips the PCLK buffer, but after its dummy wordline it adds the sample
clock buffer, the read gate and the inverter that drives all 16 registers,
three stages more than the RWL path. The column bench also loads each RWL
with 6 cells where the replica row has 16. The late sample only lengthens
the evaluation, and the separation at the actual edge stays above 990 mV,
so this is left for the corner work and listed in ``signoff/pending``.

Sense trip below the planned 0.6 VDD
------------------------------------

The skewed inverter trips at 0.51 VDD at tt (0.56 V at 1.1 V), 0.54 VDD at
ff_hot and 0.50 VDD at ss_cold in ``column_read`` (schematic). The plan's
0.6 VDD assumed 15 nA of leakage a cell. The equalized read port of the
cells leaks only a few pA (``cell_read`` at tt, schematic), so the high level
of RBL stays within 20 mV of VDD, and the sense margin is 480 mV or more at
ss_cold, tt and ff_hot. The trip was left where it is.

Clock gate of the sequencer open for one fall after reset
---------------------------------------------------------

While RST_N is low the state flops are held and the sequencer's own clock
gate is closed. Once RST_N rises, the first CLK fall must still reach the
flops so that the macro can leave RESET_ASLEEP, so the gate stays open in
that state. This costs one clocked fall after each reset and nothing in a
long sleep.
