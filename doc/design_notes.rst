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

The operating point then became the larger part of the short macro
testbenches. It is taken in reset with the header off, and with 512 cell
nodes set by ``.ic`` it needs dynamic gmin stepping. A cut ``wake_reset``
deck of 2 ns still took 491 s at tt, and in the first whole sign-off run
``wake_reset`` at sf_cold ran out of its 12 minutes. Every macro testbench
but ``sleep`` now starts from ``uic``: all nodes at 0 V except the cells set
by ``.ic`` and the header and clamp drivers, which start in the sequencer's
reset state. VDDP therefore starts fully discharged, the slowest case for a
wake. ``wake_reset`` at tt gave the same figures (16 bits read, 256 cells
kept) in 37 s instead of 441 s. ``sleep`` keeps its operating point, because
its current must be taken with VDDP and the bitlines already settled.

Periphery supply lost on a long instance line
---------------------------------------------

The first tt run of ``pattern`` with the whole macro read 256 of 512 bits:
every Q stayed low. The isolation NORs sat on a node called ``{vdd}`` that
floated at -0.24 V. ngspice 45 takes a token beyond about the 100th of a
subcircuit instance line as a parameter expression when it matches a
parameter name, and the periphery had 102 ports with VDD as the 100th, so
its VDD became the deck parameter's name. Short decks show the limit: 99
ports connect, 101 do not. The periphery is now split into its control
block and two 8-bit data paths, and the array into two halves of eight
columns, so every subcircuit has 76 ports or fewer. ``pattern`` then read
512 of 512 bits at tt.

Wake-up read from a stale register
----------------------------------

The first ``wake`` run reported 15.6 ns. Its measure took the last Q edge
after release, and the word read was 0xFFFF. The output registers power up
holding 1 when VDDP returns, so every Q rose as CLAMP fell and did not move
again when the read arrived. The bench now reads 0xAAAA, so at least eight
bits change at the read, and it measures the read by a score of matching
bits taken only after CLAMP has fallen. The tt run then gave 68.6 ns.

Header drop over the budget
---------------------------

``pattern`` records the lowest VDDP over the accesses. At tt it is 131 mV
below VDD (schematic), against a budget of 50 mV at ss_cold. The header is
60 um of pfet_01v8_hvt with no decoupling on VDDP, so the periphery's clock
edges pull VDDP down directly. The reads still pass, and the fix (a wider
header, decoupling on VDDP, or both, traded against the sleep current) is
left for the corner work and listed in ``signoff/pending``.

Input latches closed too late at 1.0 V
--------------------------------------

The first whole sign-off run read 512 of 512 bits at tt and ff_hot, but 272
at fs_hot, 48 at sf_cold, 32 at ss_cold and 32 at tt and 0.9 V. At 0.9 V
only the last read of each pass was right, which is what a macro does when
every access takes the address and data of the next one. The input latches
closed on PCLK delayed by eight inverters, so that they would reopen only
after the wordlines had fallen, but at 1.0 V that delay passed the 5 ns input
hold. The latch clock is now PCLK OR'd with its delayed copy, so it rises
two gates after PCLK and still falls late. In the next sign-off run
``pattern`` read 512 bits at fs_hot, 304 at sf_cold and 264 at ss_cold.

Row select too slow at ss_cold
------------------------------

With the latch clock mended, ``pattern`` at ss_cold still fails, and RWL0
does not rise within the high phase of the first read. In ``column_read``
(six columns on the rows) RWL already rises 8.8 ns after CLK at ss_cold,
against 2.9 ns at tt. The path has the always-on clock buffer, the kit
clock gate, the PCLK buffer, the read NAND and its drivers, and two NOR3
stages with three PMOS in series each. The full row of 16 cells and the
PCLK load of the whole periphery make it slower still in the macro. This is
left for the corner work, which must shorten that path (wider NOR3 pull-ups,
fewer stages between CLK and RWL), and ``pattern_corners``, ``wake_up`` and
``wake_cells`` stay in ``signoff/pending`` until then.

Energy testbench read past its end
----------------------------------

The last read of ``energy`` was checked 5 ns after a rise that the run
stopped 4 ns short of, so the measure failed and voided the run. The run now
ends after that check.

Sample edge later than 15 ns after RWL
--------------------------------------

The register is meant to sample 15 ns after RWL rises. In ``column_read``
(schematic) the sample edge came 16.96 ns after RWL at tt, 15.90 ns at
ff_hot and 22.38 ns at ss_cold, and in the whole macro (``pattern`` at tt)
16.48 ns. The replica path starts from the early PCLK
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
ss_cold, tt and ff_hot and 366 mV at fs_hot. The trip was left where it is.

Clock gate of the sequencer open for one fall after reset
---------------------------------------------------------

While RST_N is low the state flops are held and the sequencer's own clock
gate is closed. Once RST_N rises, the first CLK fall must still reach the
flops so that the macro can leave RESET_ASLEEP, so the gate stays open in
that state. This costs one clocked fall after each reset and nothing in a
long sleep.

Read ports out of reach of a substrate tap
------------------------------------------

The first full Magic DRC of the drawn column (``make layout``, Magic's full
rules) gave 61 LU.2 errors: the latch strips of cells 3 to 12 were more than
15 um from a P-tap. Every cell had a P-tap, but only right of its n-well, and
the n-well of the pull-ups runs unbroken up the column. Magic measures tap
reach around wells, so the left half of the cells could only reach the tap at
the foot. Each cell now has a second P-tap on its left edge, tied to the VSS
track there. The column then showed no Magic DRC errors.

Thin P+ implant between the pull-ups and the cell tap
-----------------------------------------------------

The first ``signoff run signoff/read_column.toml`` failed the KLayout deck
with 16 psdm.2 errors (P+ implant under 0.38 um wide), one in each cell at the
top corner of the pull-up strip. Magic merges the P+ implant of shapes that
are closer than 0.38 um, and it bridged the implant of the pull-up strip to
that of the P-tap above the read strip with a 0.04 um sliver. We moved the tap
0.085 um further right, which leaves the two implants apart. The KLayout deck
and Magic's full rules then gave no errors.
