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

The header is now 1000 um of pfet_01v8_hvt (200 fingers) behind a driver of
ten inv_4, and one ``decap`` cell (40 um by 4 um of nfet_01v8, about 1.1 pF)
sits on VDDP. The drop then stays far inside 50 mV at every corner that was
run (commit 303e7f8, 2026-12-23, schematic macro with the extracted read
column):

===========  =========  ===========
Bench        Corner     Drop (mV)
===========  =========  ===========
``energy``   tt                 6.9
``energy``   ss_cold            7.8
``energy``   ff_hot            15.9
``energy``   fs_hot             5.5
``energy``   sf_cold            7.7
``pattern``  ff_hot            28.7
===========  =========  ===========

``pattern`` was run at ff_hot only, where the first cut drooped most, and it
read 512 of 512 bits there. The wake still meets its row with the larger
header, since ``wake`` at ss_cold gave 73.7 ns and kept all 256 cells.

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

While RST_N was low the state flops were held and the sequencer's own
clock gate was closed. Once RST_N rose, the first CLK fall still had to
reach the flops so that the macro could leave RESET_ASLEEP, so the gate
stayed open in that state. This cost one clocked fall after each reset and
nothing in a long sleep. The sequencer rebuilt for the cold corners resets
its sample flops to the state that ends an entry, so its gate stays closed
after a reset.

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

Row path too slow at ss_cold
----------------------------

The first cut raised RWL 8.9 ns after CLK at ss_cold (``column_read``,
schematic), and 2.2 ns of that was the NOR3 row gate with its three PMOS in
series. ``pattern`` then read 264 of 512 bits at ss_cold and 304 at sf_cold,
and ``wake`` returned 8 of 16 bits at both, because RWL rose too late in the
high phase for RBL to discharge before the sample.

We rebuilt the row path as the plan has it. The high address pair is
predecoded by unclocked NAND2 gates and the low pair by NAND3 gates that
also take the read or the write row clock. Each row has a NOR2 for RWL and
one for WWL, then an inv_1 and an inverter driver (``wl_driver``). No gate
on the path has more than two devices in series except the NAND3 pull-down.
A first version built the row clock as a NOR2 with two 2.52 um PMOS in
series, and that one stage took 2.1 ns at ss_cold. The row clock is now a
NAND2 of PCLK and the access type followed by an inv_4, and the row path
from PCLK to RWL at half supply takes 4.57 ns at ss_cold in
``column_read`` with PCLK driven straight from the source (schematic,
2026-12-23).

In the macro the path was slower, and ``timing`` at ss_cold (schematic,
2026-12-23) gave 9.78 ns from CLK to RWL against the 6 ns budget. PCLK
itself arrived 3.55 ns after CLK, 1.40 ns of it in the always-on CLK buffer
and 2.15 ns in the kit clock gate. Feeding the gate from the CLK pin cut
this to 7.89 ns. We then took two stages out of the row path. The access
type and the low address pair are decoded by a static NAND3 and an inverter
while the clock is low, so one NAND2 of the clock and that predecode is all
that stands before the row NOR2. Each step was measured on the ``timing``
deck at ss_cold, the later ones with probes added (schematic, 2026-12-23):

=====================================================  ================
Row path                                               CLK to RWL (ns)
=====================================================  ================
six stages, kit clock gate on the CLK pin              7.89
four stages, 16 clocked NAND2 copies on one kit gate   10.69
a kit gate for reads and one for writes                7.19
one NAND2 a read line                                  6.56
own clock gate                                         4.83
=====================================================  ================

The shorter path first made things worse, because the kit clock gate then
carried all the clocked NAND2 copies. Its output pull-ups are hvt PMOS, and
at 1.0 V and 0 C it took 4.4 ns to raise PCLK under that load. Reads now
have a clock gate of their own with only the four read predecoders on it,
and the clock gate is our own ``clock_gate``: an ``in_latch`` that is open
while CLK is low, a NAND2 and an inv_4, all standard-threshold devices. Its
output rises 1.13 ns after CLK at ss_cold. The write rows, the release row
and the read flag share a second copy. The precharge gate was later added
to the read clock (see the precharge entries below), and the sign-off run
at commit 01a21c7 gave 4.99 ns from CLK to RWL at ss_cold.

Input latches closed after the inputs changed
---------------------------------------------

With the latch clock taken from PCLK, ``timing`` at ss_cold (schematic,
2026-12-23) closed the input latches 7.4 ns after CLK rise, while the inputs
change 5 ns after it. The CEN of the following idle cycle reached the read
enable and ended the read row clock 10.3 ns after CLK, so RWL was high for
only 4 ns. PCLK comes 3.55 ns after CLK, and the NOR2 driver of the latch
clock, with two PMOS in series on 65 fF, added 1.9 ns.

The latch clock now closes on the always-on CLK (``clk_i``), which arrives
1.4 ns after CLK at ss_cold. An OAI21 takes ``clk_i``, the release row and
CLAMP, and two inv_4 in parallel drive the 22 latches. The hold margin is
now 1.61 ns at ss_cold and 4.22 ns at ff_hot (``timing``, schematic,
2026-12-23). The one OAI21 input is the only periphery gate on ``clk_i``, so
it adds little to the clocked load in sleep.

Latch reopen and write release from a fixed delay
-------------------------------------------------

The first cut reopened the input latches and released the write drivers
eight inverters after PCLK. At ss_cold RWL fell 6.2 ns after CLK fall, later
than that chain, so the next address reached a row that was still selected.

Both edges now come from a release row. A dummy WWL, built from the same
clocked NAND2 pair, NOR2, inv_1 and driver as a real one and loaded with 16
cells, a clamp and the row wire, is fired on every PCLK. The latch clock is
held high until four inverters after that row has fallen, and WE follows the
latch clock through a NAND2 and an inv_4. CLAMP forces the latch clock low,
so the latches are transparent at wake.

Sample edge 16.9 to 23.1 ns after RWL
-------------------------------------

The first cut buffered its replica row through four more stages to the
registers, and sampled 22.3 ns after RWL at ss_cold and 16.9 ns at tt.

The replica now ends in a ``wl_driver`` whose line is the register clock
(SCK), with the 16 register clock pins, a clamp and the row wire on it, and
every stage before it has the fanout of its twin in the real path. Two
further causes showed up once the replica was started from the fall of
PCLK. At 1.0 V the kit clock gate is slower to fall than to rise, so PCLK was
high for 18.1 ns at ss_cold instead of 15 ns, and the sample came late by
the difference. We gave the replica its own copy of the clock gate, clocked
by the inverted CLK (``clk_b``) with the same enable. That copy was first
placed on VDDP and was then 1.5 ns slower than the real gate on VDD (sample
delay 18.1 ns at ss_cold), so it now sits on VDD as well.

The replica is enabled by a read flag that is taken while PCLK is high and
held until the next PCLK rise, so SCK rises only at the end of a read.

Interlocks of RWLB and of the precharge
---------------------------------------

With inverter drivers RWLB idles high. If its gate took the clocked row
select, RWLB would fall and RWL rise the same number of stages after one
edge, and a stored 0 would lose RBL charge through M7 and M9 while both are
on. The RWLB gate is a NAND3 of the unclocked row select (NAND2 of the
predecodes), the RWL driver input and the inverted CLAMP. RWLB of the
addressed row therefore falls in the low phase, long before RWL rises, and
rises only after the latches reopen. The same gate keeps every RWLB low
while CLAMP is high, so the drivers no longer fight their clamps.

Precharge is off from the latch clock's rise until the sample edge of that
read, and on in every other cycle. A NOR2 holds it off after the read until
SCK rises, and a second NOR2 adds the latch clock.

The ``timing`` bench prints the RBL movement of a stored 0 while RWL and
RWLB overlap, of a stored 1 while RWL and the precharge overlap, and of a
stored 1 between the sample edge and the register closing while the
precharge is on. All three are 0 mV at ss_cold and ff_hot (schematic,
2026-12-23), because none of the pairs overlaps above 10% of the supply.

Column bench loaded unlike the macro
------------------------------------

``column_read`` loaded each row with 6 cells, while every row of the macro
carries 16 and its wire, and it paired each pattern's high level with its own
low level. The bench now holds 16 columns (eight cases of stored bit and
neighbour pattern, each twice), the row wires, 16 output registers on the
macro's own sample clock and the macro's CLK buffer and clock gate. The
separation is the lowest high level over all neighbour patterns less the
highest low level over them. The bench is written by
``benches/macro_bench.py`` now, and runs with a 0.1 ns step to stay within
its time limit.

Precharge under a falling RWL at sf_cold
----------------------------------------

``timing`` at sf_cold (schematic, 2026-12-23) gave 4639 mV of RBL movement
while the precharge and RWL overlapped, where every other corner gave 0 mV.
The precharge came on when the read row clock fell and SCK had risen. At
sf_cold, where the RWL driver pulls down through slow NMOS and the replica
driver pulls up through fast PMOS, SCK came while RWL was still high, and the precharge pulled up a bitline that a stored 0 was pulling
down. The precharge is now held on by the latch clock instead of the row
clock. The latch clock falls only after the release row, which trails every
wordline fall, so the precharge cannot come on under a high RWL whatever the
order of SCK and the wordline fall.

The latch clock alone was then too late to turn the precharge off. With the
four-stage row path RWL rose before PRE_N at every corner, and ``timing``
gave up to 48725 mV of RBL movement at ss_cold (sign-off run, schematic,
2026-12-23). The turn-off now comes from the read clock gate, through a NOR2
with the latch clock and four NAND2 copies on PRE_N, two stages after the
clock where RWL is four. PRE_N reaches 90% of VDD 0.56 ns before RWL
reaches 10% at ss_cold and about together with it at sf_cold and ff_hot, and
the RBL movement is 0 mV at ss_cold, sf_cold, tt and ff_hot (probes of
``timing``, schematic, 2026-12-23), and at all five corners in the sign-off
run at commit 01a21c7.

Wordlines at the first time step
--------------------------------

``timing`` reported 156 to 170 mV on a wordline while CLAMP was high at
every corner (schematic, 2026-12-23), against 100 mV. The maximum came at
10 ps, the first time step. The macro decks start from ``uic`` with every
node at 0 V under the full supply, and that step couples into the lines
before any gate has settled. From 3 ns on the highest line was 11 mV at
ss_cold (probe of the same deck). That start is not a state the macro
meets in use, so the measure now begins at 2 ns, and the bench comment says
why.

Sample clock behind the clock gate
----------------------------------

With the own clock gate, the replica's gate is a copy clocked by ``clk_b``.
The inverter that makes ``clk_b`` is not in the RWL path, and with an inv_1
there the sample came 15.92 ns after RWL at ss_cold (probe of ``timing``,
schematic, 2026-12-23), 0.69 ns of it in that inverter and 0.18 ns in the
slower edge it gives the gate. The first stage of the always-on buffer is
now an inv_4. The loads of the replica also copy the logic levels of their
twins: three of the four read predecoders have their address input low, and
three of the four rows on a predecode line have their other input high, and
such gates show less Miller charge than switching ones. The sample then
came 15.65 ns after RWL at ss_cold, 15.47 ns at sf_cold and 15.06 ns at
ff_hot (same probes).

Sleep current by domain
-----------------------

``make sleep-breakdown`` runs the ``sleep`` testbench up to the end of its
current window, with every VDD user of the top level, and the two inside the
control block, fed through its own 0 V source. Each domain's current is
integrated over the same 1 us as ``sleep_current_ua``, and the domains add
up to the total. The figures below come from ``sleep_breakdown`` at ff_hot
(commit f08dd12, 2026-12-23), on the schematic macro with the extracted read
column.

=======================================  ============  =====
Domain                                   Current (nA)  Share
=======================================  ============  =====
Always-on clock buffer, inv_4 and inv_1         336.0    32%
Array, 256 cells                                233.7    22%
Sequencer, kit cells                            203.1    19%
Periphery clock gates, two                      103.7    10%
Q isolation, 16 NOR2                             60.8     6%
Sample clock gate                                58.1     6%
Header driver, ten inv_4                         29.7     3%
Release row, 16 cells                            14.6     1%
Clamp driver, inv_1 and inv_4                     4.9   0.5%
Header, off                                       0.2     0%
Total (``sleep_current_ua``)                   1044.7   100%
=======================================  ============  =====

The running clock costs more than the leakage. The always-on buffer, the
three clock gates and the sequencer draw 701 nA, two thirds of the total,
while the cells leak 0.9 nA each. VDDP settles at 0.81 V, and the off header
then carries less than 1 nA either way. The clock gates see the clock in
sleep only through their enable latches, whose outputs are held. The first
buffer stage became an inv_4 for the sample clock's edge, and it costs about
50 nA more than the inv_1 it replaced (283.7 nA for the two stages at commit
e217222).

The sample clock gate exists only to time the sample edge, yet its latch
toggles on ``clk_b`` in sleep. A second run with its CLK pin tied to VSS
drew 909.3 nA, 135 nA less. Gating that clock would need a gate in front of
the copy, which shifts the sample edge and would have to be matched in the
RWL path. The sleep row is met with half its limit to spare, so we left it.

On the netlist of the read-energy work (``make sleep-breakdown`` at ff_hot,
commit 4aae62a, whose netlist is that of 4997ece, inputs low) the total is
1190.2 nA. The clock buffer takes 781.3 nA (its two inv_4 on ``clk_b``
stay, since they set the input hold and the sample), the sequencer
117.3 nA, the periphery clock gates with the write clock enable 120.7 nA,
the sample clock gate 62.2 nA, the Q isolation 60.6 nA, the header driver
29.6 nA, the array 4.3 nA and the pins 8.8 nA. With the sample clock gate's
CLK pin on VSS the total is 41.8 nA less. Against the run at f08dd12 the
array fell from 233.7 nA and the clock buffer rose from 336.0 nA, with
several netlist changes in between (the wire estimates, the input
inverters, the routed sequencer without its clock tree). Which change moved
which figure was not run.

Corner crossings
----------------

``make crossings`` runs the shortest bench of each block once, without
mismatch, at the two crossings of the ranges that the corners leave out:
ss_cold at 1.2 V and ff_hot at 1.0 V. It writes its table to
``build/crossings/summary.rst``. The run at commit f08dd12 (2026-12-23) gave
the figures below, from the schematic bitcell and sense testbenches and from
the column and macro testbenches with the extracted read column.

============  =====================  ==============  =============
Bench         Figure                 ss_cold, 1.2 V  ff_hot, 1.0 V
============  =====================  ==============  =============
write_margin  ``wl_margin_mv``              346 mV         238 mV
cell_read     ``read_current_ua``          29.3 uA        28.2 uA
cell_read     ``leak_stored0_pa``           1.2 pA        30.2 pA
sense_trip    ``sense_trip_mv``             585 mV         553 mV
column_read   ``access_ns``                1.18 ns        0.80 ns
column_read   ``separation_mv``            1193 mV        1023 mV
column_read   ``sample_delay_ns``         15.10 ns       15.02 ns
wake          ``wake_ns``                  63.8 ns        63.5 ns
energy        ``read_energy_pj``          2.16 pJ        1.57 pJ
energy        ``header_drop_mv``            5.4 mV        13.6 mV
timing        ``clk_to_rwl_ns``            1.89 ns        1.78 ns
timing        ``sample_delay_ns``         15.17 ns       15.16 ns
timing        ``hold_margin_ns``           3.78 ns        3.82 ns
timing        ``latch_reopen_ns``          1.49 ns        1.32 ns
timing        ``clamp_wordline_mv``        12.3 mV        15.7 mV
============  =====================  ==============  =============

Every block keeps working at both crossings, and every row but one is met.
``read_energy`` gives 2.16 pJ at ss_cold and 1.2 V, against the 2 pJ that
the specification states at tt and 1.1 V. The energy of a read grows with
the square of the supply, and 1.79 pJ at tt scaled to 1.2 V is 2.13 pJ, so
the case is listed in ``signoff/pending`` rather than mended.

The stock flow moved the sequencer's clock fall to 25 ns
--------------------------------------------------------

The sequencer's state flops then captured at CLK fall, 15 ns after the
rise, and ``flow/constraint.sdc`` gave the clock that waveform (the flops
now capture at the rise, "Access enable and sequencer rebuilt for the cold
corners"). The first timing
report of the routed block captured every state flop at 25 ns. The stock
global route step writes a reference SDC by redefining the clock with its
period alone, and every later step, ``6_final.sdc`` included, kept the
default half-period fall. The flow now reads our constraints again in a
``POST_GLOBAL_ROUTE_TCL`` hook, and ``flow/timing.tcl`` times the routed
block against ``flow/constraint.sdc`` rather than the flow's own copy.

The same run also buffered every port with ``clkdlybuf4s15_1``, a delay
cell, which is what the resizer picks by default. SLEEP reaches HDR_N
through an input and an output buffer, and that path has the least setup
slack, because VDDP must settle within 10 ns of SLEEP falling. The ports
are now buffered with ``buf_2``.

The routed sequencer's ports came out sorted by name
----------------------------------------------------

The macro now simulates the sequencer as routed by the stock flow, written
by OpenROAD's ``write_cdl`` with the kit's SPICE library as masters, so every
cell instance has the kit's port order. ``write_cdl`` lists the block's own
ports by name (CLAMP, CLK, CLK_EN and so on, then VSS and VDD), while the
macro instantiates the sequencer as ``CLK RST_N SLEEP HDR_N CLAMP CLK_EN READY
VDD VSS``. ``flow/write_spice.tcl`` checks that the two sets of ports are the
same and writes the header in the macro's order. The 30 tap cells stay in the
netlist and the fill cells are left out, as ``write_cdl`` does by default.
Neither holds a device in the kit's SPICE, so both change nothing in
simulation, and the flow places no decap cells.

The routed block has 27 kit cells against the 17 of the earlier Yosys
netlist: buf_2 on every port, a clock tree of three clkbuf_8 and a clkbuf_1
load after the clock gate, and three dlygate4sd3 hold buffers. The macro
figures moved very little. The routed column comes from ``signoff sim
signoff/awaro.toml BENCH --corner C`` (2026-12-23, commit 3d61178), the Yosys
column from the sign-off run of the README's results table (2026-12-23,
commit 01a21c7), both on the schematic macro with the extracted read column.

=============  ======  =====================  ==================  ==
Bench          Corner  Figure                 Yosys netlist       Routed
=============  ======  =====================  ==================  =========
wake           tt      ``wake_ns``            63.6 ns             63.56 ns
wake_cancel    tt      ``cancel_ns``          63.6 ns             63.56 ns
wake_reset     tt      ``reset_word_bits``    16 bits             16 bits
sleep          ff_hot  ``sleep_current_ua``   1.04 uA             1.035 uA
=============  ======  =====================  ==================  =========

The routed block's own figures come from ``make sequencer-flow`` on the same
commit: no route or antenna violation, and with a 5% derate a worst setup
slack of 0.816 ns and hold slack of 1.405 ns at ss_100C_1v60, and 1.475 ns
and 0.330 ns at ff_n40C_1v95. The flow takes about 70 s on two cores. These
Liberty corners run the cells at 1.6 V and above, faster than the macro's
1.0 to 1.2 V, so the transistor benches remain the check of the sequencer at
the macro's supply.

Sequencer timed at a Liberty corner far above the supply
--------------------------------------------------------

The first flow timed the sequencer at ss_100C_1v60, which runs the cells
60% above the macro's lowest supply. At the kit's lowest-supply slow corner,
ss_n40C_1v28, the same routed block missed setup by 1.36 ns on SLEEP to
HDR_N, whose output delay left the logic only 2 ns after SLEEP and gave
8 ns to the header. The wake testbench at tt shows that VDDP goes from
0.50 V to 1.08 V within 1 ns of HDR_N falling, so the constraint now splits
the 10 ns between SLEEP and the next fall evenly, 5 ns for the logic and
5 ns for the header, and the flow repairs and times at ss_n40C_1v28 and
ff_n40C_1v95. ``make sequencer-flow`` (2026-12-23, on the routed block of
this change) then gave no route or antenna violation, setup and hold slack
of 1.640 ns and 3.883 ns at ss_n40C_1v28 and 4.475 ns and 0.330 ns at
ff_n40C_1v95, all with a 5% derate. The kit has no Liberty at 1.0 to 1.2 V,
so the transistor benches at 1.0 V remain the timing check below 1.28 V.

Separation model against the extracted column
---------------------------------------------

The model in ``model/`` predicts the RBL levels 15 ns after RWL from block
runs at the same corner: the read current, the off current of M8 and the
leakage of an unselected cell storing 0 and 1 (40 mismatch samples of the
bitcell schematic), the sense trip (40 samples of the sense schematic), the
lowest RBL level that the read stack reaches against the off precharge
device, and the RBL and X capacitance of the extracted column from a small
signal probe. The bench then reads the extracted column under the three
neighbour patterns and compares. The figures below come from
``signoff sim signoff/awaro.toml model --corner C`` at commit 0b8d261
(2026-12-23). Separations are the model's and the extracted column's, and
the error rates are the model's.

=========  ==========  ===========  =====  ==========  ============  ==========
Corner     Model (mV)  Column (mV)  Error  No M9 (mV)  Sense error   Bit errors
=========  ==========  ===========  =====  ==========  ============  ==========
tt             1035.4       1077.6  3.9 %      1037.6  1e-169        1e-90
ss_cold         938.9        984.4  4.6 %       939.0  1e-129        1e-27
ff_hot         1132.4       1163.2  2.6 %      1135.1  1e-218        1e-216
fs_hot          936.8        983.3  4.7 %       938.7  1e-78         1e-27
sf_cold         946.0        977.9  3.3 %       948.2  1e-125        1e-92
=========  ==========  ===========  =====  ==========  ============  ==========

The model is low at every corner because the term C_X VDD overstates the
charge that X takes from RBL. A probe of the ff_hot column run shows X at
0.85 V at the sample, a threshold below RWL, which accounts for about
20 mV of the 31 mV. The rest is most likely RWL's coupling into RBL, which
the model leaves out. The bit-error rate at ss_cold and fs_hot comes from
the linear discharge of a read current some 11 sigma low. These are the two
corners where the read current is smallest (11 uA).

Without M9 the model gives 0.9 to 3.0 mV more separation at every point of
``model/results/sweep.csv``. An unselected cell storing 0 then leaks less
(9.9 pA against 33 pA at ff_hot), but the worst pattern for the high level
is all 1, which leaks as much as the equalized cell. X of a cell storing 0
also floats up, to between 2 mV (ss_cold) and 49 mV (ff_hot), so it takes a
little less charge when it is read. The leakage of 15 cells moves RBL by
well under 1 mV in 15 ns on 23 fF, so in SKY130 at 0.9 to 1.2 V the
equalizer buys no separation. Its gain needs leakage comparable to the read
current, which this range does not reach.

Leakage samples printed alike at ss_cold
----------------------------------------

The first model run at ss_cold stopped with two of its 40 leakage samples
equal, because the bench checks that mismatch is really on. At tt, ss_cold,
fs_hot and sf_cold the RBL leakage of an unselected cell (1.0 to 2.2 pA) is
mostly ngspice's gmin, 1e-12 S across each junction. The first four
samples of the tt run gave 0.3 to 1.0 pA with gmin at 1e-16 S, in place of
1.4 to 2.1 pA. The samples then
differ only in their fourth digit, and ``.meas`` prints seven. The decks now
print ten digits, and two repeats are allowed. The column runs carry the
same gmin, and it moves RBL by microvolts, so the separation is unchanged.

Model probes lost under a schematic slip
----------------------------------------

The planted M8 slip changes the bitcell's schematic only. The extracted
column then no longer matches its schematic, and signoff hands it over with
nets named by position (``net_1_9_n3_58``) in place of ``rbl`` and
``xcell7_x``, so the first fault run stopped at a ``.nodeset`` on a net that
did not exist. The bench now finds RBL and each row's X, Q and QB from the
devices themselves: RBL is the net that every M7 shares, X the other side of
M7, Q the gate of the read device from X to VSS, and QB the drain of the
pull-down that Q drives. With the slip the model then gives -34.6 V of
separation at ff_hot against 1132 mV without it, and the column still reads
1163 mV.

Sense error above one with crossed levels
-----------------------------------------

In the same fault run the sense error came out as 2. It was the sum of the
chances that the trip lies above the high level and below the low one, and
with the levels crossed both are near 1. A read with crossed levels now
counts as a certain error, and the bit-error rate of a read of 1 is capped
at 1 as well.

Write margin missed at fs, 1.0 V, 0 C
-------------------------------------

The locked write-margin row runs at sf_cold, taken as slow NMOS and fast
PMOS. The kit's parameter files say the opposite: sf lowers the NMOS
threshold by 27 mV and raises the PMOS threshold magnitude by 37 mV, and the
model's cell runs saw 31.4 uA of read current at sf_cold against 10.9 uA at
fs_hot. The worst process for writing, slow pass gates against fast
pull-ups, is therefore fs. ``signoff sim signoff/awaro.toml write_margin
--corner fs_hot --at temp=0 --samples 40`` (2026-12-23, commit 5d6a866,
schematic) gave a least margin of 51 mV, with 22 of 40 samples under the
specification's 100 mV, while sf_cold gave 308 mV.

The pull-ups were minimum devices, 0.42/0.15. Longer pull-ups raised the
least fs, 0 C margin as follows, on the same bench:

==============  =====================  ======================
Pull-up L (um)  fs, 0 C, least (mV)    sf_cold, least (mV)
==============  =====================  ======================
0.15            51                     308
0.25            120                    345
0.35            146                    357
0.45            161                    not run
==============  =====================  ======================

The pull-ups are now 0.42/0.35. The drawn cell keeps its pitch: the two
gates are 0.35 um long over the pull-up strip only, and the column passes
DRC and LVS with the extracted pull-ups at L = 0.35
(``signoff run signoff/read_column.toml``, SIGNOFF PASS). A new own row,
``write_margin_fs_cold``, holds the specification's limit at fs, 1.0 V,
0 C over 40 samples. The locked row keeps its corner, and the mismatch of
its label is listed in ``signoff/pending``.

The lock now runs ``write_margin`` itself at fs, 1.0 V, 0 C, so the own row
and the pending entry are gone.

First access after reset lost at sf_cold
----------------------------------------

The first sign-off run with the routed sequencer (``signoff run
signoff/awaro.toml``, 2026-12-23, commit 4819197) failed only at sf_cold:
``pattern`` read 504 of 512 bits, ``wake_reset`` returned 8 of 16 bits of
its first read, and ``timing`` found no latch edge in its first access
cycle. The sequencer alone, simulated at sf, 1.0 V, 0 C with the reset
release of the testbenches, showed why. With the Yosys netlist READY rose
19 ns after the second CLK fall, in time for the next rise. The routed
netlist took one more cycle to leave reset, and READY rose only after the
third fall. Hold repair at the fast corner had put three dlygate4sd3 cells
into the state feedback, and their high-threshold devices are very slow at
1.0 V with the slow PMOS of sf, so the first state step missed its fall.

The flow now leaves delay cells out of its choice and repairs hold to a
0.05 ns margin. The routed block then has no hold buffer at all, and the
fast corner's hold slack is 0.103 ns. On the same stand-alone deck READY
rose 22 ns after the second fall, as it should. ``signoff sim`` at sf_cold
(2026-12-23, commit 19b13c5) then gave ``timing`` every row met (CLK to RWL
4.00 ns, input hold 2.44 ns), ``wake_reset`` 16 of 16 bits and ``wake``
75.8 ns.

The kit's cells are slow at this corner for the same reason. Their pull-ups
are high-threshold PMOS, and with their junctions and wiring extracted a
state step of the old sequencer took about 45 ns at sf, 1.0 V, 0 C, from
the CLK fall to its ports, against the 35 ns low phase ("Wake-up lost at
ss_cold and sf_cold with the sequencer's parasitics"). The 15 to 25 ns
first estimated here came from the plain cell netlists.

Read energy of the routed sequencer
-----------------------------------

The sign-off run at commit 66b6a0c gave 1.90 pJ for the worst read at tt,
against 1.79 pJ in the earlier run with the Yosys netlist of the sequencer.
The same energy testbench at tt with the Yosys netlist put back in a scratch
copy (``signoff sim signoff/awaro.toml energy --corner tt``, 2026-12-23)
gave 1.789 pJ, so the routed block costs about 0.11 pJ a cycle. It adds a
clock tree of three clkbuf_8 after the clock gate and a buf_2 on every port,
and these switch in every awake cycle. The split between them was not
measured. The row is met with 0.10 pJ to spare. At ss_cold and 1.2 V the
read takes 2.26 pJ (``signoff sim ... energy --corner ss_cold --at
vdd=1.2``), which stays on the list of crossings. A smaller clock buffer for
four flops is the obvious saving for a later step.

Model's high level drooped three times the column's
---------------------------------------------------

The first model took the charge that the read node X takes from RBL as
C_X VDD, with C_X the probed capacitance of X, and left out every coupling.
Over the sweep its high level drooped 1.8 to 3.7 times as far as the
extracted column's (53 mV against 14 mV at tt, 0.9 V, 0 C), and
``model_agreement`` still read under 5 % because the separation is close to
VDD. Probes of the extracted column at tt showed what sets the level. X
rises only to about 0.64 V, a threshold below RWL, and the precharge device
lifts RBL by 13 mV as it turns off, 2 mV of it through the drawn wire from
PRE_N. That lift is as large as half the charge that X takes.

The model now takes each term from a block run at the same corner:

- the read row's own charge, from a bitcell storing 0 that reads under the
  column's edges with RBL held at the supply by a source, 40 mismatch
  samples. The source's charge is what fills X, plus M8's off current, less
  what the RWL edge couples back through M7. X carries the wiring that the
  drawn column adds to it (0.48 to 0.52 fF), found as the difference between
  the probed X of the extracted column and that of a lone schematic cell;
- the precharge release, from the precharge cell turning off onto an RBL of
  the extracted capacitance;
- the drawn coupling from PRE_N, RWL and RWLB of the read row into RBL,
  read from the extracted netlist's capacitors and multiplied by their
  swings.

X stays below RBL, so its charge comes from RBL alone and is divided by the
bitline's capacitance. ``signoff sim signoff/awaro.toml model`` at each corner
(2026-12-23, commit 4a6baaf, cell with 0.64 um pass gates) then gave:

=========  ===============  ==============  =======  ============  ============
Corner     Column (mV)      Model (mV)      Error    RWLB low,     RWLB low,
                                                     column (mV)   model (mV)
=========  ===============  ==============  =======  ============  ============
tt         1077.6           1077.0          0.53     1090.7        1089.4
ss_cold    984.3            983.9           0.41     994.0         992.8
ff_hot     1163.1           1162.7          0.41     1185.1        1183.4
fs_hot     983.3            983.1           0.26     994.5         993.7
sf_cold    977.8            977.1           0.76     990.8         989.4
=========  ===============  ==============  =======  ============  ============

The own row ``model_high_level`` holds the model within 5 mV of the column's
high level at every corner.

The last two columns are the equalizer's effect. With every RWLB held low,
M9 never clamps X, and the column's high level is 10 to 22 mV higher than
with the equalizer. The difference is the equalizer's own cost. When the
read row's RWLB falls, M9 turns off and part of its channel charge lands on
X, which then takes that much more from RBL, and the falling RWLB wire
couples into RBL as well. What the equalizer buys is a high level that does
not depend on the neighbours: at ff_hot the three patterns spread the
column's level by 0.19 mV with RWLB low and by less than 1 uV with the
equalizer. At the other corners the leakage is mostly gmin, and both spreads
are under 10 uV. The first model's reading, that the cell without M9 gives 1
to 3 mV more separation, came from leaving M9 out of the cell, which also
removes its junction from X. The model now holds M9 off as the column does.

Wake inrush through the board supply
------------------------------------

Every bench used to take VDD from an ideal source, so the header's inrush at
wake never showed. ``wake``, ``wake_reset`` and ``wake_cancel`` now feed VDD
through 1 Ohm and 1 nH from the source to the pin, with 100 pF of board
decoupling at the pin, and the datasheet states this network as the
condition of the wake figures. At ff_hot the header brings VDDP up within
about 0.5 ns of HDR_N falling. The pin draws at most 6.0 mA, the source
supplies at most 5.7 mA, and VDD at the pin dips by 14 mV (``signoff sim``
of ``wake`` and ``wake_reset``, 2026-12-23, commit 40c6c7e). The 100 pF
supplies the fast edge and the inductor carries the rest over about one
period of the network (2 ns). At the cold corners the hvt header turns on
slowly, and the dip is about 1 mV.

We did not stage the header, since the worst dip is under a third of the
50 mV budget. On a copy of the ff_hot deck with VDDP held at 0 V until the
release the dip grew only to 14.9 mV. The 1 ns maximum step reads the peak
and the dip about 2 % low against a 0.05 ns step.

At ss_cold HDR_N crosses half supply 18 ns after the SLEEP edge, which is
after F0, the fall that releases CLAMP. CLAMP itself falls 20.6 ns after F0,
so VDDP is settled at the CLAMP fall (99.75 %, and 99.01 % at sf_cold) only
because the clock-to-CLAMP path is slow at that corner too, with about 10 ns
to spare. VDDP settles within 10 ns of the SLEEP edge at ff_hot, not at the
cold corners. The own rows ``wake_vddp_settled`` and
``wake_reset_vddp_settled`` guard this race at every corner.

Write margin at the macro's own levels
--------------------------------------

The locked write-margin bench ramps WWL to VDD and drives the bitlines from
VDD. In the macro the row drivers and the write drivers run on VDDP, which
may sit up to 50 mV lower. With both 50 mV low and the bitlines loaded by the
drawn column (``write_margin_macro``), the 0.64 um pass gates gave a mean
less 3 sigma of 55 mV at fs, 1.0 V, 0 C over 40 samples (mean 132.6 mV,
sigma 25.8 mV). The lower wordline costs margin twice, because the pass
gate gets less gate drive and the full level it is judged against is lower
too. Longer pull-ups had already run out, so the pass gates were widened. A
sweep on the schematic gave 63.7, 112.6 and 134.5 mV at 0.64, 0.84 and
1.00 um. At 0.84 um the row would clear by less than a 40-sample sigma can
move, so the pass gates are 1.00/0.15.

On the redrawn column the row gives 137.2 mV (mean 177.1 mV, sigma 13.3 mV),
and the locked row's least sample rose from 146 mV to 207 mV
(``signoff sim`` at fs_hot, temp 0, 40 samples, 2026-12-23, commit
e840cea). The left P tap sat where the wider pass gate and the pass gate of
the cell above needed room, so it moved beside the pull-downs. There it
first failed Magic's licon.14 and licon.9 with psdm.5a checks, because the
poly contact of the Q gate was 0.188 um away where 0.19 and 0.235 um are
needed, and raising the tap by 0.08 um cleared both. The pitch stays
4.00 um by 3.76 um.

A negative bitline was considered and not built. A boost capacitor holds
the bitline below ground only while little current flows, and in the
quasi-static sweep the cell being written passes about 30 fC through its
pass gate before it flips. Holding the bitline within 50 mV of its boosted
level would take about 0.6 pF per bitline, far more than fits under a 4 um
column.

Input pins back-powered the periphery in sleep
----------------------------------------------

Each input latch took its pin on the diffusion of a pass gate whose n-well
is VDDP. In sleep a pin held high forward-biased that junction and fed the
gated domain: with CEN and WEN high VDDP sat at 0.81 V at ff_hot, and the
sleep figure, which counted VDD only, read 0.79 uA where the macro drew
1.35 to 1.53 uA. Every latch now has a minimum inverter in front of its pass
gate, so the pin sees gates only, and its outputs are taken from the other
latch nodes so that Q still equals D. The sleep testbench counts VDD and
every input pin, parks the inputs low and then high with the clock running,
and then stops the clock low and high, checking every cell after each
window. On the inputs' branch (``signoff sim`` of ``sleep`` at ff_hot,
2026-12-23, commit a929aa7) VDDP stayed within 4 mV of ground either way and
the pins drew 12.7 nA in all.

Wire estimates slowed the row path and the latch clock
------------------------------------------------------

Every periphery net longer than a cell first took 64 um at the drawn
column's ratio (1.9 times 0.15 fF/um, 18.2 fF). With that load on clk_i the
input latches closed 0.9 ns after the inputs changed at ss_cold, so the
latch clock gate now takes its own inv_1 on clk_b. A read predecode line
took 1.7 ns through one nand2, and CLK to RWL reached 6.5 ns, so each line
has two nand2. The faster row path then let precharge overlap RWL by
0.4 ns, so PRE_N has eight nand2 behind two nor2, and the sample edge came
16.15 to 16.3 ns after RWL until clk_b got two inv_4 and SCK two drivers.
Removing the port buffers with the clock tree made CLK_EN and READY one net
in the routed block, and the SPICE writer kept only READY, so the macro never
woke. The flow now moves each clock tree buffer's sinks onto its input net
and keeps the port buffers.

Read energy over 2 pJ on the worst address change
--------------------------------------------------

The energy testbench now alternates reads of address 0 (every bit 1, so
every RBL is discharged) and address 15 (every bit 0), so every address bit
and every Q toggles, and every periphery net carries its wire estimate. The
specification's 2 pJ at tt, which the release met at 1.90 pJ with only A0
toggling, is no longer met. Three attempts were made, each with
``signoff sim signoff/awaro.toml energy --corner tt`` (2026-12-23):

=====================================================  ======  ===========
Change                                                 Commit  Worst read
=====================================================  ======  ===========
harsher bench, 64 um wires, sequencer clock tree out   a929aa7 2.48 pJ
the same with 1.00 um pass gates merged                a541b55 2.55 pJ
clock-front, address and control-corner nets at 16 um  a541b55 2.20 pJ
and the data latches clocked only in writes
single-stage clock gates                               5247ddd 2.14 pJ
=====================================================  ======  ===========

The third row ran on the working tree of a541b55 with its change, before
that change and the next were committed together as 5247ddd. The clock buffer, the clock gates, the sequencer, the
control block and the predecoders share the corner between the decoder and
the data path, so their nets are 16 um long. The data latches feed only the
write drivers, so in a read they may stay open: their clock is built like
LCLK with WRITE_EN in place of clamp_n, and it closes them with the other
latches (input hold 2.23 ns at ss_cold and 2.42 ns at sf_cold). A first cut
that gated the clock with a nand2 after LCLK, and a second one with nor2
gates after lclk_b, closed them 1.3 to 2 ns late and missed the input hold
at ss_cold and sf_cold. With the wires shorter, single-stage clock gates
keep CLK to RWL at 5.33 ns at ss_cold.

The last run splits as follows (``scripts/energy_breakdown.py`` at tt,
commit 5247ddd, schematic, read columns extracted):

=================================================  =========  ==========
Domain                                             Mean read  Worst read
=================================================  =========  ==========
VDD into the header (VDDP), of which:               1.259 pJ    1.623 pJ
    Row decoder                                     0.249 pJ    0.317 pJ
    Precharge and sense, 16 columns                 0.251 pJ    0.607 pJ
    Data latches, write drivers, output registers   0.266 pJ    0.200 pJ
    Control and address latches                     0.492 pJ    0.502 pJ
Sequencer, kit cells                                0.043 pJ    0.042 pJ
Always-on clock buffer                              0.039 pJ    0.042 pJ
Periphery clock gates, two                          0.084 pJ    0.084 pJ
Sample clock gate                                   0.037 pJ    0.039 pJ
Q isolation and the Q loads                         0.123 pJ    0.313 pJ
Total from VDD                                      1.584 pJ    2.143 pJ
=================================================  =========  ==========

The worst read is the read of ones. Its RBL restore alone is 16 x 23.5 fF
at 1.1 V, 0.46 pJ, and Q rising into the specified loads about 0.28 pJ, so
0.74 pJ is fixed by the column and the load. The control block's
0.5 pJ is the release row (16 cells with the wide pass gates), the sample
clock into 16 registers, PRE_N into 16 precharge devices and the latch
clock, and each of them sets a timing row. Closing the row needs a change of
structure, such as a read port whose RBL swing stops at the sense trip or a
release row lighter than a word line. The row is listed in
``signoff/pending`` with its best figure.

Releases by access type
-----------------------

The release row fired on every PCLK, so every read paid for a dummy write
row of 16 wide-pass-gate cells, for PCLK0 and for the four write
predecoders. Each access now takes its own release, and only an edge that
this cycle's PCLK rise has set can hold the latch clock:

- A write is released by the dummy write row, as before. PCLK0 runs only in
  writes: the enable of its clock gate is CLK_EN and WRITE_EN through a nand3
  and an inv_1 on VDD, whose third input is ``clamp_b``, so the VDDP signal
  enters a gate that CLAMP forces.
- A read is released by a copy of the RWL fall path on PCLK_READ: the clocked
  predecode nand2 with READ_EN, a nor2, an inv_1 and a ``wl_driver`` with
  four cells and a quarter of the row wire, then five inverters.
- A cycle with no access (CEN high, or no PCLK at all) fires neither copy, and
  the latch clock falls with CLK.

A nand2 merges the two copies into one release net, which takes the place of
the dummy row's last inverter in the latch clock and the data latch clock.
The read flag is clocked from PCLK_READ, since PCLK0 no longer runs in reads
and the replica would otherwise never fire.

The read copy falls well ahead of RWL with its quarter load. At ff_hot,
which leaves the least margin, the latches reopened 0.53 ns after RWL fell
with three inverters behind the copy, 0.66 ns with five and 0.80 ns with
seven. Seven cost 0.03 pJ more than five in the worst read, so we kept five.

An idle cycle now ends at the CLK fall, so the read enable of a read that
follows comes soon after PCLK_READ falls. If the read flag were still open
then, SCK would fire in the idle cycle and Q would lose its word. The timing
bench prints that hold as ``flag_hold_ns`` (0.69 ns at ff_hot, 5.6 ns at
ss_cold), and counts the Q bits kept through every write and idle cycle
after a read.

After a one-cycle SLEEP pulse the gated cycle has no PCLK, so the flag of
the read before it stays set and holds the precharge off until the sample
of the next read, about 65 ns in place of 30 ns. The ``sleep_pulse`` bench
runs that case with a write issued into the gated cycle. The write left
every cell as it was, and the next read, of a word with zeros, returned its
word at every corner.

Which release ends a cycle depends only on that cycle's own PCLK rise, so
no order of accesses can pick a stale one. What carries from one cycle to
the next is the input latches, the read flag, the enable latches of the
clock gates, SCK and the registers, and each previous release is over by
7.5 ns after the CLK fall at the slowest corner. The timing bench runs read
after read, read after write, write after read and read and write after an
idle cycle. ``pattern`` and ``address`` run long strings of writes and of
reads at every address with distinct words, ``sleep`` and ``sleep_pulse``
cover the cycles with no PCLK, and ``timing_read_flag_hold`` and
``timing_q_held`` guard the one race that an idle cycle opens.

The levers, each with ``signoff sim signoff/awaro.toml energy --corner tt``
on the tree of the commit named (schematic, read columns extracted):

=====================================================  =======  ==========  =========
Change                                                 Commit   Worst read  Mean read
=====================================================  =======  ==========  =========
releases by access type, PCLK0 in writes, read flag    2e06621  2.042 pJ    1.483 pJ
on PCLK_READ, three inverters after the read copy
sample replica's side loads halved                     f8f2e96  2.006 pJ    1.460 pJ
one inv_4 on the latch clock                           698abb2  2.002 pJ    1.450 pJ
five inverters after the read copy                     fc96a46  2.007 pJ    1.454 pJ
=====================================================  =======  ==========  =========

Halving the replica's side loads moved the sample from 15.12 to 14.85 ns
after RWL at tt and from 15.26 to 14.60 ns at ss_cold (``timing`` at
2e06621 and at c777933). It now lies between 14.49 ns (sf_cold) and
14.85 ns (tt and ff_hot). With a single latch clock inverter the input hold
is 2.19 ns at ss_cold, where two gave 2.23 ns.

The breakdown (``scripts/energy_breakdown.py`` at tt, commit ecbaea6, whose
netlist is that of fc96a46) puts the control block and address latches at
0.410 pJ of the worst read, where they took 0.502 pJ, the two periphery clock
gates with the write clock enable at 0.050 pJ (0.084 pJ) and the sample clock
gate at 0.030 pJ (0.039 pJ). At that commit the worst read was still over the
1.9 pJ that the budget asks for, and over the specification's 2 pJ by
0.007 pJ. The levers that closed it follow.

Read energy by part
-------------------

The domain table above left 1.4 pJ of the worst read in four lumps, so
``scripts/energy_breakdown.py`` now feeds the supply pins of every part of
every block through its own 0 V source in a copy of the levels (control,
periphery, row decoder, data path and top), and a part that matches no
instance, or an instance with a supply pin that no part takes, stops the
script. A part is charged with what its own devices draw, which is the
charge of the nets that it drives. On the netlist that the read-energy row
first missed with (commit 13b9a20, 2.142 pJ at tt, schematic with the read
columns extracted), the parts above 0.05 pJ of the worst read ranked as
follows:

=================================  ==========
Part                               Worst read
=================================  ==========
Precharge and sense, 16 columns    0.607 pJ
Q isolation and the Q loads        0.313 pJ
Output registers                   0.200 pJ
Unclocked predecoders              0.141 pJ
Precharge control (PRE_N)          0.125 pJ
Release row                        0.123 pJ
Sample replica to SCK              0.104 pJ
Address latches                    0.085 pJ
RWL selects and drivers            0.052 pJ
Latch clock (LCLK)                 0.052 pJ
RWLB gates and drivers             0.051 pJ
=================================  ==========

Below them came the PCLK0 clock gate (0.043 pJ), the sequencer (0.042 pJ),
the clock buffer and the PCLK_READ clock gate (0.041 pJ each), the sample
clock gate (0.038 pJ) and the read predecoders (0.037 and 0.036 pJ). The
write predecoders took nothing themselves, since their outputs never move
in a read, and their input charge shows in the PCLK0 clock gate. The
columns and the Q loads are fixed by the RBL restore (16 x 23.5 fF at
1.1 V, 0.46 pJ) and by the specified load, so the levers were taken from
the output registers down. Each was measured with
``signoff sim signoff/awaro.toml energy --corner tt`` on the tree of the
commit named (schematic, read columns extracted):

==========================================================  =======  ==========  =========
Lever                                                       Commit   Worst read  Mean read
==========================================================  =======  ==========  =========
none (the first ranking)                                    13b9a20  2.144 pJ    1.590 pJ
releases by access type and the control levers (above)      fc96a46  2.007 pJ    1.454 pJ
RWLB gate on the active-low predecode lines                 03778e3  1.953 pJ    1.421 pJ
sequencer flops clocked only when a step can happen         460dacc  1.918 pJ    1.383 pJ
+ output registers as clocked inverters                     61e38c9  1.934 pJ    1.367 pJ
PRE_N from one nor3 and two inv_4 (registers as at 13b9a20) e302ed5  1.885 pJ    1.353 pJ
read release copy driven by an inv_1                        4997ece  1.873 pJ    1.333 pJ
==========================================================  =======  ==========  =========

The sequencer row is the merge of the control levers, the decoder lever and
the sequencer's clock gate. The same gate on the tree of 13b9a20 alone gave
2.109 pJ (0.034 pJ less). The 61e38c9 and e302ed5 rows come from the
breakdown script, which runs the bench's own deck and prints its figures.

The RWLB gate took the unclocked low and high predecodes through an inverter
each and a nand2 in every row, so a change of address charged four wired
lines (high_n, high, low and low_n). An oai211 in each row now takes low_n
and high_n as they come, with the RWL interlock and CLAMP, so two wired
lines move and eight inverters and 16 nand2 are gone. RWLB still falls in
the low phase and rises only after the latches reopen. ``timing`` at
ss_cold, ff_hot and sf_cold on that tree gave 0 mV on every overlap figure.

PRE_N was driven by eight nand2 behind two nor2, and the inputs of those
eight gates moved twice in every read. One nor3 of PCLK_READ, LCLK and the
read hold now drives two inv_4, which pull PRE_N up through the same 6.7 um
of PMOS in the same two stages. The nor3's three series PMOS only set the
precharge's return after the sample, which is not timed. ``timing`` at
ss_cold and ff_hot gave 0 mV on the precharge and sample overlaps, and CLK
to RWL at ss_cold fell from 5.56 to 5.47 ns with the lighter PCLK_READ.

The read release copy had a full wordline driver on a quarter of the row's
load. An inv_1 in its place scales the copy with the row and saved
0.012 pJ. With three inverters behind it in place of five the latches
reopened only 0.506 ns after RWL fell at ff_hot, so five stay (0.667 ns).

Three levers were tried and withdrawn, because the worst read did not fall:

- The output registers as master-slave clocked inverters, with the second
  phase made once in each data path half (two inv_1 and 9.1 fF of wire). On
  the tree of 13b9a20 the worst read fell by 0.016 pJ, but in the merged
  macro it rose from 1.918 to 1.934 pJ while the mean fell by 0.021 pJ. The
  shared phase took 0.057 pJ, nearly all that the registers' own clock
  inverters had cost. The merge is reverted (3b0833b), so the register is
  again the transmission-gate register with its power-up state of ones.
- The same register with SCK itself as its second clock phase, which drops
  one of its two clock inverters: 1.867 pJ, 0.006 pJ less, and ``timing``
  at ss_cold stopped on a time step too small at its first point. Not taken.
- The isolation NOR at inv_1 strength: 1.874 pJ, no saving.

The final ranking, on the netlist of 4997ece (``scripts/energy_breakdown.py``
at tt, schematic, read columns extracted):

===================================  ==========  ==========
Domain                                Mean read  Worst read
===================================  ==========  ==========
Header (every VDDP user)               1.091 pJ    1.433 pJ
    Row decoder                        0.217 pJ    0.262 pJ
    Precharge and sense, 16 columns    0.246 pJ    0.596 pJ
    Data path                          0.265 pJ    0.206 pJ
    Control and address latches        0.357 pJ    0.368 pJ
    VDDP decap                         0.005 pJ    0.001 pJ
Clock buffer                           0.039 pJ    0.042 pJ
Sequencer, kit cells                   0.008 pJ    0.008 pJ
PCLK0 clock gate and its enable        0.002 pJ    0.002 pJ
PCLK_READ clock gate                   0.044 pJ    0.047 pJ
Q isolation and the Q loads            0.117 pJ    0.312 pJ
Periphery VDD pins                     0.028 pJ    0.030 pJ
Total from VDD                         1.330 pJ    1.873 pJ
===================================  ==========  ==========

===============================  ==========  ==========
Part                             Worst read   Mean read
===============================  ==========  ==========
Precharge and sense, 16 columns    0.596 pJ    0.246 pJ
Q isolation and the Q loads        0.312 pJ    0.117 pJ
Output registers                   0.206 pJ    0.265 pJ
Unclocked predecoders              0.098 pJ    0.074 pJ
Sample replica to SCK              0.090 pJ    0.090 pJ
Precharge control (PRE_N)          0.088 pJ    0.088 pJ
Address latches                    0.085 pJ    0.071 pJ
Read release row                   0.053 pJ    0.053 pJ
RWL selects and drivers            0.052 pJ    0.048 pJ
PCLK_READ clock gate               0.047 pJ    0.044 pJ
RWLB gates and drivers             0.043 pJ    0.036 pJ
Clock buffer                       0.042 pJ    0.039 pJ
Latch clock (LCLK)                 0.038 pJ    0.038 pJ
===============================  ==========  ==========

The array cells, header and clamp drivers and the write-only parts take
under 0.001 pJ each. The rest lies between 0.001 and 0.035 pJ.

The same breakdown at the other corners (same commit) gives the worst read
and its three largest parts. The last column is the energy bench itself in
the sign-off run at 107116c, whose netlist is that of 4997ece. The
breakdown's copy of the deck carries 40 more sources and measures, and at
ff_hot and sf_cold its worst read differs from the bench's by 2.5 % and
1.3 %, which is the size of the time-step noise in these figures:

=======  ==========  ========  ===========  ================  ==========
Corner   Worst read  Columns   Q and loads  Output registers  Bench
=======  ==========  ========  ===========  ================  ==========
tt       1.873 pJ    0.596 pJ  0.312 pJ     0.206 pJ          1.873 pJ
ss_cold  1.537 pJ    0.496 pJ  0.244 pJ     0.169 pJ          1.537 pJ
ff_hot   2.413 pJ    0.712 pJ  0.386 pJ     0.281 pJ          2.475 pJ
fs_hot   1.656 pJ    0.516 pJ  0.270 pJ     0.204 pJ          1.656 pJ
sf_cold  1.446 pJ    0.465 pJ  0.237 pJ     0.133 pJ          1.465 pJ
=======  ==========  ========  ===========  ================  ==========

At ss_cold and 1.2 V the worst read is 2.25 pJ (``signoff sim ... energy
--corner ss_cold --at vdd=1.2``, commit 4997ece), which stays on the list of
crossings. What is left above the RBL restore and the Q loads is spread
over parts of 0.1 pJ or less, each set by a timing row (the sample, the
precharge ahead of RWL, the input hold) or by the address lines that the
bench toggles in every read.

Idle cycles and reads with D toggling
-------------------------------------

The data latches stay open in a read and every clocked part ran in a cycle
with CEN high, so neither condition showed in any figure. The energy bench
now runs two idle cycles after its six reads and the same two reads again
with every D bit toggling at their launch. It prints ``idle_energy_pj``, the
first idle cycle, in which no input changes, and ``toggle_read_energy_pj``,
the worse of the two toggled reads. Its rows check the words of both sets of
reads. At tt (schematic, read columns extracted) the idle cycle fell from
0.613 pJ at 13b9a20, where the release row and PCLK0 fired in it, to
0.365 pJ at 4997ece, and the toggled read from 2.214 to 1.962 pJ. A D bus
that toggles in every read adds about 0.09 pJ, which the datasheet states.

Sequencer clocked only when a step can happen
---------------------------------------------

The four state flops were clocked in every awake cycle. Their clock gate
then opened only while SLEEP was high or the state was not AWAKE, and stayed
shut in sleep as before. The Icarus bench counts pulses of the gated clock
in every cycle that should see none, on the RTL and on the routed netlist
(7126 such pulses on the block before that change, none after), and runs
one-cycle SLEEP pulses after a long awake stretch, on the first cycle after
a wake, back to back and after reset.

SLEEP then had to reach the gate's latch before the fall, through the input
port buffer and two gates, and the latest SLEEP edge that still stepped at
its own fall came 2.8 ns after the specified 5 ns at ss_cold, where it had
come 6.3 ns after (``make sequencer-margin``, the routed block alone in
ngspice, a target that went with the block's rebuild for the cold corners).
The flow then buffered only the outputs, which brought the margin to 6.1
to 6.6 ns at the slow corners and the slow setup slack from 1.59 to
2.28 ns. The outputs kept their buffers, so CLK_EN and READY stayed
separate nets until they left the block in that rebuild.

``flow/write_spice.tcl`` kept one of two ports that shared a net and left
the other unconnected without a word. It now stops with a message before
writing the netlist, and ``tests/test_write_spice.py`` runs it on a small
block with two ports on one net and on the routed sequencer.

The column's foot against the I/O slice
---------------------------------------

The foot was redrawn so that six metal 2 tracks leave its lower edge at
fixed x and the I/O slice below takes them with no wiring. Three faults came
up on the way. The new VDDP and SO tracks ended flush with the top of their
via1, which breaks the metal 2 end enclosure (met2.5), so they now run 0.03 um
past it. Moving the PRE_N strap up to make room left its poly contact 0.225 um
from the precharge device's P diffusion, against 0.235 um (licon.9 with
psdm.5a). The contact moved to y = -3.905 and the VDDP strap was thinned to
0.29 um to keep the strap spacing.

The third was not a DRC fault. Magic grows a tap's implant by 0.125 um when
it writes the GDS, so the first cut put N+ implant at y = -4.72 and P+ implant
at x = 0.325, inside the 0.40 um band that the foot and the I/O slice keep
clear at their shared edges. The script now places taps by their grown
implant, and the planted via fault was remade on the new foot (it still
splits RBL from the precharge and sense wiring, and LVS finds 105 nets
against 104).

Drawing the row slice
---------------------

Five DRC faults were met in the row slice: the oai211's A and B input pads
0.09 um from the li that joins its two middle contacts (li.3), the poly
contact of its C input 0.195 um from the PMOS diffusion (licon.9 with
psdm.5a), n-taps too narrow to enclose their contact (licon.7, diff/tap.10),
a 0.07 um notch between the clamp gates' contact pad and their poly bar
(poly.2), and the clamps' implant 0.28 um from the array's edge. Each moved a
pad or widened a shape; the last widened the slice by 0.13 um. LVS matched
from the first run, with the 16 predecode lines as ports that carry no device
inside the slice.

The bench's first cut held each select level for 4 ns, and at ss_cold WWL
had not finished rising when it was told to fall, so the WWL fall figure was
wrong. Each level is now held for 10 ns.

The drawn row slice is slower than its schematic at ss_cold
-----------------------------------------------------------

With 16 extracted columns as its load, the drawn slice raises RWL 3.47 ns
after its select input at ss_cold, where its schematic takes 2.73 ns, and
WWL 4.12 ns against 3.52 ns (``row_slice`` bench, ``signoff sim`` at
ss_cold on the slice's extraction and on its schematic). About 3 fF of wire on
rwl_n and wwl_n and the drawn drains add about 0.25 ns to each NOR2 stage and
0.4 ns to each inv_1 stage. In the macro, CLK to RWL is 5.47 ns at ss_cold
against 6 ns, so once the slices are extracted in the whole-macro benches the
same 0.74 ns would put that row near 6.2 ns. The fix belongs with that switch,
where the predecode lines lose their estimates as well: a stronger
pre-driver ahead of the word-line drivers, with the copy stages in the
control block sized to match.

The first row we wrote for the slice alone held its slowest edge to 3 ns,
a share of the CLK to RWL budget that was guessed, not measured, and the
slice's own schematic misses it at ss_cold. The slice's rows now check what
the slice alone must do, every word-line edge at 90 % of its swing within
10 ns of its select input and every idle line within 100 mV of its rail,
and the bench prints each delay. CLK to RWL stays judged where its limit is,
in the macro.

Drawing the I/O slice
---------------------

The 48 devices of one column's I/O fit a 4.00 um wide, 30.8 um tall slice in
seven bands. LVS matched from the first run. The DRC faults were spacing and
enclosure ones: li pads of gate contacts 0.12 um from supply contact pads
(li.3), fixed with one horizontal li strip; a 0.075 um notch between two
supply li lines, filled; a gate end 0.015 um from a wide diffusion (poly.4);
poly contacts 0.19 um from P diffusion where 0.235 um is needed (licon.9
with psdm.5a); the DCLK via pad 0.13 um from the VDD track (met2.2), so the
VDD track steps from x = 2.24 to 2.33 below the top band; and vias and taps
short of their enclosures. A via on the WBL track and the first substrate
tap came inside the 0.40 um side keep-out and were moved.

The bench's first cut passed the read of a 1 without reading it, because the
output register powered up with Q high at ss_cold. The register now starts
at 0 by ``.ic``, and a read counts only when Q changes to the written value
at its sample. With WE or SCK tied low the bench reads 0 bits.

CLK_EN and READY late in the low phase at 1.0 V and 0 C
-------------------------------------------------------

At 1.0 V and 0 C the sequencer's kit cells run close to threshold, and
after the CLK fall that ends the reset CLK_EN and READY took about 21 ns to
cross half supply at sf_cold and ss_cold, against 1.5 ns at ff_hot, on the
plain cell netlists of the time. Nothing
guarded CLK_EN's arrival at the clock gates before the next rise. The timing
bench now measures both after that fall. CLK_EN reaches 90 % of the supply
10.4 ns before the next rise at sf_cold and 12.2 ns at ss_cold (row
``timing_clk_en_settle``, at least 5 ns), and READY follows the fall by 21.3
ns at sf_cold and 21.1 ns at ss_cold (row ``timing_ready_delay``, at most
30 ns, which leaves 5 ns of setup for a system that samples READY at the
next rise). Both rows hold at every corner, so the path was left as it is
(``signoff run signoff/awaro.toml``, commit 4ab377a).

The core as one level of the macro
----------------------------------

The array halves, the data paths and the row half of the row decoder gave
way to ``core`` (16 columns, 16 row slices, 16 I/O slices) and
``predecoder``, with the same devices and the same wire estimates. The
timing bench's word lines, bitlines and register clock are now probed
inside ``xcore``, and the energy and sleep breakdowns split the core's
supplies by slice. A whole sign-off run on the new levels (commit 4ab377a,
columns still on the old foot) kept every figure within 1 % of the run at
107116c, except three supply figures: ``header_drop_energy`` at ss_cold
(9.28 to 9.51 mV) and ``wake_reset_supply_dip`` at ff_hot (16.5 to 16.1 mV)
and fs_hot (6.95 to 6.85 mV). These are peaks of a droop, and with the same
devices in a new order ngspice's time steps fall differently on them. We did
not trace them further.

A slope spike in the overlap figures
------------------------------------

The first sign-off run with the redrawn foot (commit f0eac64) gave
``timing_precharge_overlap`` at sf_cold as 45.8 V, and 0 mV at the other four
corners. The deck was rerun by hand with the overlap's nodes saved. At the
start of each read PRE_N was at 0.87 of the supply when RWL crossed 0.1 of
it, so the two overlap for a few hundred picoseconds, and over that time RBL
moved by about 2 mV. At the one time step inside the overlap, the B-source's
ddt() of RBL read 9.6e10 V/s, and the integral of that single point gave the
45 V. The measure now takes RBL's slope as the current of a 1 pF capacitor
on a B-source copy of RBL, which the simulator's integrator steps with the
rest of the circuit, and the figure at sf_cold is 0.03 mV (``signoff sim`` of ``timing`` at every
corner, the other four at 0 mV). A first attempt
with Gear's method in the timing deck still gave 37.6 V, because the spike
came from ddt(), not from trapezoidal ringing.

The overlap itself is real and new. PRE_N now reaches 0.9 of the supply
just after RWL leaves 0.1 of it at sf_cold, where the old foot had it
before. It costs RBL 0.03 mV against the 20 mV row.

First figures on the extracted slices
-------------------------------------

The first step of the switch listed the row slice and the I/O slice with
their layouts and took out the wire estimates of the lines they draw (the
predecode lines along the rows, clamp_n, CLAMP, PRE_N, DCLK and WE across
the core, each keeping its 4.6 fF run to the core's edge, and SCK's estimate
whole). Nothing else changed. Each figure below is from ``signoff sim`` of
one bench at one corner, on commit 37e466a (slices as schematics with the
estimates) and on commit 26ab640 (slices extracted).

=====================================  ===========  =========  ==========  ===========
Figure                                 Corner       Schematic  Extracted   Run time
=====================================  ===========  =========  ==========  ===========
Worst read (``read_energy_pj``)        tt           1.906 pJ   2.401 pJ    214 s, 227 s
CLK to RWL                             ss_cold      5.47 ns    6.60 ns     201 s, 216 s
Sample delay                           ss_cold      14.69 ns   13.63 ns
Sample delay                           sf_cold      14.54 ns   13.87 ns    217 s, 228 s
Latch reopen                           ff_hot       0.636 ns   0.531 ns    187 s, 222 s
Write release                          ff_hot       1.25 ns    1.10 ns
Write release                          sf_cold      7.40 ns    5.48 ns
Write release                          ss_cold      6.97 ns    5.27 ns
Pattern, bits read and held            tt           512        512         1902 s
Pattern sample delay                   tt                      14.58 ns
=====================================  ===========  =========  ==========  ===========

Three rows missed: the worst read, CLK to RWL at ss_cold and the sample
delay at both cold corners. The timing and energy runs took 5 to 17 % longer
on the extraction. The pattern run covers 1.1 V and 0.9 V at tt one after the
other, on a machine shared with other runs, and its run on the schematic
was stopped before it ended, so it has no time to compare.

The read energy grew by 0.495 pJ. With the I/O slice put back to its
schematic and the other leaves still extracted, the worst read is 1.939 pJ,
and with the row slice put back it is 2.282 pJ (the same bench on a copy of
the configuration with one leaf's layout left out). So the I/O slices carry
0.46 pJ of it and the row slices 0.12 pJ, and the estimates that went gave
back about 0.09 pJ. We then saved every inner net of one I/O slice and one
row slice in the energy deck and counted, for each net, its extracted
capacitance times the rise of its voltage in a read. The register's two
clock phases, ckb (4.64 fF) and cki (4.23 fF), switch in every read and take
13 fJ a slice, 0.21 pJ for the 16 slices. Its data nets (q_reg, the master
and slave nodes and q_reg_b, 8.4 fF together) take 7.7 fJ a slice when every
Q toggles, and SO, SCK and Q another 5.6 fJ. In the row slice the select
NOR2's output, rwl_n and rwlb_off take under 4 fJ a read, and most of the
row slices' share is the predecode lines, which came out at about 35 fF
each against their 18.2 fF estimate (16 bus segments of 0.95 fF and four tap
stubs of 2.3 to 3.8 fF).

CLK to RWL and the sample delay moved together. RWL comes 1.13 ns later at
ss_cold (the drawn row slice's NOR2 and pre-driver, 0.74 ns, and the longer
predecode lines), and the sample replica, whose copy stages still carry the
old estimates, did not follow. The write release lost 2 ns at the slow
corners for the same reason on WWL. The read energy breakdown of the
previous commit ran in 5 minutes; on the extraction it stopped after 15
minutes with a time step too small at a bitcell of the read release copy, so
the split by part above comes from the two one-leaf runs and the net count,
not from the breakdown. Starting those cells set did not help, and with
Gear's method the run had not finished after 30 minutes.

Read energy on the extracted I/O slice
--------------------------------------

With the drawn leaves' extraction in every whole-macro bench the worst read
is 2.401 pJ at tt (``signoff sim signoff/awaro.toml energy --corner tt``,
commit 26ab640), against 1.906 pJ with schematic slices. With only the I/O
slice back as its schematic the same bench gives 1.939 pJ, so the slice's
extracted wiring costs 0.46 pJ a worst read. Every read clocks all 16 output
registers, and in the worst read every Q toggles, so the register's nets
lead. We counted each net's extracted capacitance times its rise per read
(mean of the five reads, one slice):

=================  ==========  ================
Net                C (fF)      Energy (fJ/read)
=================  ==========  ================
CKB (register)     4.64        6.65
CKI (register)     4.23        6.34
q_reg              2.90        2.19
S                  1.73        1.49
q_reg_b            1.23        1.35
M                  1.55        1.04
MB                 1.03        1.02
=================  ==========  ================

That is about 26 fJ a slice, 0.42 pJ for 16, and the two clock phases alone
are 0.21 pJ. Their largest parts were the coupling of CKB to CKI (1.54 fF),
whose 8 um metal 2 runs lay side by side 0.14 um apart and switch in
opposite directions, and of CKB to the VSS track beside it (1.44 fF). The
clock inverters are already at the minimum width (0.42 um), so the lever is
the wiring.

The attempts, each extracted with ``signoff extract signoff/core.toml
io_slice`` and the energy measured with ``signoff sim signoff/awaro.toml
energy --corner tt`` (extracted leaves):

==========================================================  =========  =========  ==========
Change                                                      CKB, CKI   Slice (fF) Worst read
==========================================================  =========  =========  ==========
none (commit 26ab640)                                       4.64, 4.23 49.9       2.401 pJ
CKI and q_reg on metal 3 from the clock band up             4.55, 3.93 49.9       not run
+ VSS track stepped left to x = 0.30 in the register        4.28, 3.91 49.6       2.339 pJ
+ CKI's metal 3 widened to 0.50 um, away from CKB           4.30, 4.08 49.8       not run
SO, CKI and q_reg on metal 4, from commit 8b72153           4.14, 3.77 48.7       2.316 pJ
+ SO dropping beside TG1, phase straps 0.14 um wide         4.07, 3.71 48.4       2.308 pJ
==========================================================  =========  =========  ==========

The third row is commit bc2cbd1 and the last is commit 087b616, both
described below. The fourth was dropped, since the wider wire over the
metal 1 phase straps added more than it took from CKB. On metal 3 CKB to CKI
fell only to 1.01 fF, so most of that coupling is in the bands themselves,
where the two phases run 0.26 um apart on metal 1 and meet at the gate pads.
The change saves 0.06 pJ of the 0.46 pJ.

Closing the rest needs the register redrawn, not rewired. The clock
inverters sit two bands below the master input band, because SCK arrives
on its line at y = -29.72, so each phase crosses two bands (about 8 um) to
reach all four transmission gates, and q_reg and S cross them as well. A
register in two bands, with the clock inverters and all four transmission
gates in the two bands nearest SCK and the phases on metal 1 across a
single rail, would halve the phase wiring. The slave's Q, SF and QB
inverters would then share a band with q_reg on li. This was not done
here.

The CKI via stack needs 0.56 um of metal 2 between CKB and D, 5 nm more
than the tracks left, so D is 0.25 um wide through the register (x = 1.73
to 1.98). The first cut of the VSS step drew its metal 2 jogs 0.26 um tall
under via pads 0.32 um tall, which left 0.03 um notches that both Magic and
KLayout flagged as metal 2 spacing (met2.2) in the slice and at every
column of the core. The jogs are now as tall as the pads (commit 8b72153),
which leaves the extraction unchanged. LVS matched throughout, and
``signoff run signoff/core.toml`` ends SIGNOFF PASS at commit 8b72153.

With the change, the ``timing`` bench at ff_hot and ss_cold (``signoff sim
signoff/awaro.toml timing --corner ff_hot,ss_cold``, commit bc2cbd1,
extracted leaves) holds every row except two at ss_cold that belong to the
row path: ``timing_sample_delay`` at 13.63 ns (14 to 16 ns) and
``timing_clk_to_rwl`` at 6.60 ns (at most 6 ns). ``timing_q_held`` keeps
all 64 bits at ff_hot.

The next pass set out to redraw the register in the two bands nearest SCK,
with the clock inverters and all four transmission gates there and the
slave's inverters together. It does not fit the 4.00 um pitch. A band has
2.95 um for diffusion between the 0.525 um side margins. A transmission gate
needs an li strap joining its P and N drains on each side and both gate pads
between them, so its gate sits 0.34 um from each contact, and a pair of
gates chained on a shared node (SO, M, MF or MB, S, SF) is 1.61 um wide. The
two clock inverters chained on VSS are 1.11 um, so a band with them and one
pair of gates needs 1.61 + 0.27 + 1.11 = 2.99 um, and both pairs of gates in
one band need 3.49 um. The only split that fits puts one clock inverter
beside each pair, and then MB, MF, Q, SF and QB (3.74 um with their gaps)
no longer fit the third band. Every arrangement we found that does fit sends
S, SF or q_reg_b across two bands, which gives back about what the shorter
phases would save. The register therefore keeps its three bands and its
devices, and only its wiring changed:

========  ====================================  ====================================
Net       Before (commit 8b72153)               Now
========  ====================================  ====================================
SO        metal 2 at x = 3.22 from the top      metal 2 to y = -5.45, metal 4 down
          edge to y = -19.52, then 2.85 um of   to -19.52 and across to x = 1.10,
          metal 1 to TG1                        then 0.75 um of metal 1 to TG1
CKI       metal 3, x = 1.445                    metal 4, x = 1.445
q_reg     metal 3, x = 3.22                     metal 4, x = 3.22
phase     metal 1, 0.29 um wide, 0.26 um        metal 1, 0.14 um wide between the
straps    apart                                 pads, 0.41 um apart
========  ====================================  ====================================

Metal 4 is used nowhere else in the core. Each net's capacitance below is the
sum of every extracted capacitor on it, coupling included, from ``signoff
extract signoff/core.toml io_slice``:

=================  ===========  ===========
Net                Before (fF)  Now (fF)
=================  ===========  ===========
CKB (register)     4.28         4.07
CKI (register)     3.91         3.71
q_reg              2.77         2.66
S                  1.74         1.73
M                  1.58         1.58
MB                 1.05         1.05
q_reg_b            1.23         1.23
SO                 4.30         2.62
SCK                1.22         1.23
Q                  1.41         1.41
slice, all wiring  49.6         48.4
=================  ===========  ===========

SO gains most, since its run no longer lies 0.23 um from the VDDP track
(1.63 fF of coupling, now 0.35 fF). Before the phase straps were narrowed we
also tried moving CKB, and each time the two phases together grew from the
7.91 fF they had with CKB on metal 2. On metal 4 at x = 0.72 they came to
8.32 fF with CKI's metal 4 moved to x = 2.10 and 7.98 fF with CKI back on
metal 3, because metal 4 is thick and couples across more than a micrometre.
On metal 3 at x = 0.72 they came to 8.12 fF, since CKB then lies nearer the
VSS track. CKB stays on metal 2 at x = 1.035. Narrowing the metal 4 runs to
the 0.30 um minimum saved 0.04 fF and left a width fault where they met the
via pads, so they stay 0.34 um wide.

The worst read is now 2.308 pJ at tt (``signoff sim signoff/awaro.toml
energy --corner tt``, commit 087b616, extracted leaves), 0.031 pJ less than
at commit 8b72153. The first three changes alone, before SO moved its drop
and the straps were narrowed, gave 2.316 pJ (same command, on that state of
the working tree, which was not committed by itself). The switched nets of
the register and SO lost 2.2 fF a slice of about 23.5 fF, and the energy
fell by a similar share of the 0.4 pJ that the slice's wiring costs. The
2 pJ limit would need about four fifths of that wiring gone. Nothing we
tried at this pitch comes near that, so the rest has to come from elsewhere
in the read path. ``signoff run -j 2 signoff/core.toml`` ends SIGNOFF PASS
at commit 087b616, with the I/O slice at 48.4 fF of wiring and the core at
3503.5 fF. The ``timing`` bench at ff_hot (``signoff sim signoff/awaro.toml
timing --corner ff_hot``, same commit) meets every row, with
``timing_q_held`` at all 64 bits and the shortest latch reopening at
0.531 ns against the 0.5 ns limit.

The first cut of the via3 stacks drew 0.38 um square metal 3 pads, under
the 0.24 um² metal 3 minimum area (met3.6) wherever no metal 3 run joined
them. The pads are now 0.64 um tall.

The self-timed copies tracked lines, not gates
----------------------------------------------

Once the row slices and I/O slices ran as their extraction in every
whole-macro bench (commit 26ab640), the copies in ``control`` (the read
release copy, the dummy write row and the sample replica) still carried the
wire estimates of the schematic days and no capacitance on their inner nodes.
Their twins in the core got later, the copies did not, and ``timing`` on that
commit gave a sample delay of 13.63 ns at ss_cold and 13.87 ns at sf_cold
against the 14 ns floor, and a latch reopen of 0.531 ns at ff_hot.

Each copy node now carries its twin's extracted wiring at the copy's scale.
``make copy-loads`` extracts the row slice and the read column, and
``scripts/copy_loads.py`` sums every capacitor on each net, coupling
included, and writes ``spice/copy_loads.spice``, which the decks include
ahead of ``control``. The file lists each value with its sum. A predecode line
is its 16 segments in the row slices, plus the stubs of the four rows that tap
it and its 4.6 fF run to the core's edge. The coupling between a stub and the
line it taps is taken out, since the tap makes it internal. A word line is the
slice's part plus 16 columns' parts. Where lines or rows differ, the heaviest
is taken, so a release copy trails every twin.

The scale is the copy's share of its twin's gate load on that node, so a copy
stage and its twin keep one delay ratio whatever the wiring. For example, the
read release copy's predecode line feeds one select NOR2 where the real line
feeds four, so it takes a quarter of the line's 27.8 fF. Its select output
drives the same pre-driver as its twin's and takes the full 1.6 fF. The dummy
write row is a whole row, and the sample replica has half of its line's other
rows, so its line takes half. SCK is the replica's own line and is already in
the I/O slices' extraction, so it carries no copy load.

With the copy loads alone (commit 4b8922a, ``signoff sim`` of ``timing``,
extracted leaves), the sample delay at ss_cold rose to 14.62 ns and the latch
reopen at ff_hot to 0.594 ns. CLK to RWL stayed at 6.53 ns at ss_cold.

CLK to RWL over 6 ns on the extracted row slices
------------------------------------------------

On the extracted leaves, CLK to RWL at ss_cold came to 6.60 ns against 6 ns
(commit 26ab640, where the schematic slices gave 5.47 ns). We split the path
by stage in trial decks, which were the timing deck with extra saves and
measures and were not committed. With the new pre-driver in place, the
stages took these times at ss_cold (read of row 3 after a write):

=====================================  ==========
Stage                                  ss_cold
=====================================  ==========
CLK to PCLK_READ (clock gate)          1.45 ns
PCLK_READ to read_low3_n (predecoder)  1.29 ns
read_low3_n to read_select (NOR2)      1.39 ns
read_select to rwl_n (pre-driver)      1.05 ns
rwl_n to RWL (driver)                  1.08 ns
=====================================  ==========

The pre-driver was an inv_1, whose 0.42 um NMOS pulls down rwl_n with the
word-line driver, the RWLB gate's input and 3.4 fF of drawn wire on it. It is
now ``wl_predriver``, an inverter with 0.84 um of NMOS, drawn as two fingers
of 0.42 um, and a 0.84 um PMOS. The slice alone then raised RWL 3.22 ns after
its select input at ss_cold instead of 3.47 ns (``row_slice`` bench), and
CLK to RWL fell to 6.26 ns. The read release copy and the sample replica take
the same pre-driver. The write pre-driver stays an inv_1. The redrawn slice
passed DRC and LVS at its first run. It is 0.70 um wider than before
(29.56 um), and the core is 93.56 um wide.

The rest had to come from the clock gate and the predecoders. These trials
were run on top of the pre-driver (``timing``, extracted leaves, trial trees):

=====================================  ===============  ==========================================
Change                                 CLK to RWL       Other figures
                                       at ss_cold
=====================================  ===============  ==========================================
none                                   6.26 ns
third NAND2 on each read line          6.20 ns          5.82 ns at sf_cold, where none gave 5.64 ns
second inv_4 in the clock gate         6.07 ns
both of the above                      5.83 ns          read flag hold 0.51 ns at ff_hot
NAND2 and inv_4 doubled in the gate    5.73 ns          read flag hold 0.79 ns at ff_hot
that and a third NAND2 on each line    5.55 ns          latch reopen 0.70 ns at ff_hot, 0.540 ns without
=====================================  ===============  ==========================================

A third NAND2 on each read line adds four gate loads to PCLK_READ, so alone
it gains little, and at sf_cold it loses. A second inv_4 alone makes the
gate's single NAND2 raise twice the gate charge at the CLK fall, so
PCLK_READ falls later and the read flag closes later. We took the clock gate
with both its NAND2 and its inv_4 doubled. The clock gate is one subcircuit
for PCLK0, PCLK_READ and the replica's clock, so the replica still copies the
read path gate for gate. The third NAND2 on each line would give 0.18 ns more
at ss_cold and 0.16 ns more latch reopen at ff_hot, but it costs 0.063 pJ in
the worst read at tt, and read energy is already over its row. The clock
gates sit on the always-on VDD, so their second NAND2 and inv_4 leak in
sleep too. The sleep current at ff_hot rose from 1.197 to 1.301 uA against
2 uA (``sleep`` bench at 26ab640 and 071c2a4, extracted leaves).

The worst read at tt (``energy`` bench, extracted leaves) moved as follows:

===========================================  =======  ==========
Step                                         Commit   Worst read
===========================================  =======  ==========
slices extracted, old copy estimates         26ab640  2.401 pJ
copy loads                                   4b8922a  2.401 pJ
wl_predriver (trial tree)                             2.416 pJ
clock gates doubled                          071c2a4  2.442 pJ
third NAND2 on each read line (not taken)             2.505 pJ
===========================================  =======  ==========

Every timing row now holds at every corner (``signoff sim
signoff/awaro.toml timing --corner C -j 1``, one corner a run, commit
071c2a4, extracted leaves). Each cell gives the figure at 26ab640, then at
071c2a4:

=========================  ===============  ===============  ===============  ===============  ===============
Row                        tt               ss_cold          ff_hot           fs_hot           sf_cold
=========================  ===============  ===============  ===============  ===============  ===============
``timing_clk_to_rwl``      2.29, 2.04 ns    6.60, 5.73 ns    1.30, 1.12 ns    3.53, 3.13 ns    5.59, 5.06 ns
``timing_sample_delay``    14.52, 14.87 ns  13.63, 14.50 ns  14.68, 14.85 ns  14.25, 14.42 ns  13.87, 15.06 ns
``timing_latch_reopen``    0.94, 1.21 ns    2.75, 3.33 ns    0.53, 0.54 ns    1.10, 1.93 ns    2.51, 3.08 ns
``timing_write_release``   2.01, 2.39 ns    5.27, 6.77 ns    1.10, 1.34 ns    2.51, 3.23 ns    5.48, 7.09 ns
``timing_input_hold``      3.68, 3.68 ns    1.78, 1.75 ns    4.18, 4.17 ns    3.26, 3.25 ns    1.92, 1.92 ns
``timing_read_flag_hold``  1.42, 1.48 ns    5.53, 5.55 ns    0.68, 0.79 ns    1.92, 2.15 ns    6.50, 6.66 ns
=========================  ===============  ===============  ===============  ===============  ===============

The latch reopen at ff_hot, 0.54 ns against 0.5 ns, is now the thinnest
timing margin. The overlap rows stay at 0 mV. Each run took 3 to 4 minutes.

``pattern`` at 071c2a4 (``signoff sim``, extracted leaves, about 30 minutes a
corner) read 512 of 512 bits at tt, ss_cold and sf_cold, with sample delays
of 14.94, 14.69 and 15.07 ns, and 512 bits at tt and 0.9 V. Asked for ss_cold
and sf_cold, it also ran them at 0.9 V, below the supply range, where RWL0
did not rise in the first read and 256 bits came back. ``column_read`` at
sf_cold gave a sample delay of 14.46 ns.

Wake-up lost at ss_cold and sf_cold with the sequencer's parasitics
--------------------------------------------------------------------

The sequencer's SPICE was written from the kit's plain cell netlists, which
carry no junction areas, so the routed block ran with no junction
capacitance and no wiring, within its cells or between them. Every
whole-macro bench now takes the routed sequencer as the Magic extraction of
the flow's GDS (``awaro_seq`` is a listed cell with its layout in
``signoff/awaro.toml``). The flow streams each port's stub on the pin
datatype alone, so ``flow/pin_layers.py`` copies those shapes to their
drawing layers first, or Magic leaves five ports as nets of their own. The
extraction holds 224 devices and 330 fF of capacitance.

On that view the wake-up fails at both cold corners. The wake bench
(``signoff sim signoff/awaro.toml wake --corner C``, 2026-12-25, tree at
commit 3a19bbb with this view) now also times CLK_EN and READY after the
fall that samples SLEEP low, against the next rise (own rows
``wake_clk_en_settle``, at least 5 ns, and ``wake_ready_delay``, at most
30 ns):

=======  ===============  ===============  ===============  ==============
Corner   CLK fall to      CLK fall to      CLK_EN at 90 %   ``wake_ns``
         CLK_EN           READY            before the rise
=======  ===============  ===============  ===============  ==============
tt       5.61 ns          5.67 ns          29.1 ns          64.0 ns
ss_cold  45.7 ns          46.3 ns          -13.5 ns         not measured
ff_hot   2.40 ns          2.43 ns          32.4 ns          62.0 ns
fs_hot   7.31 ns          7.33 ns          27.4 ns          65.7 ns
sf_cold  44.6 ns          45.5 ns          -13.6 ns         not measured
=======  ===============  ===============  ===============  ==============

At ss_cold and sf_cold CLK_EN comes 10 ns after the next rise, so the read
issued with the release is not taken and ``wake_up`` has no valid word to
time. The same late CLK_EN breaks every bench that depends on the first
cycle after a state step. ``timing`` at sf_cold loses the first access
after reset (CLK_EN 44.8 ns and READY 45.6 ns after the fall, the run void),
``wake_reset`` reads 8 of 16 bits at ss_cold and sf_cold, and
``sleep_pulse`` lets the write into the gated cycle through (240 of 256
cells kept at both corners, and 8 and 0 bits of the read after it).

A stand-alone deck of the always-on domain with the extracted sequencer at
sf_cold splits the 45 ns: the sequencer's clock inverter 4.3 ns after the
CLK pin, the clock gate's output 13.0 ns, the CLK_EN flop's output 37.1 ns
and the port buffer 45.0 ns. Every stage pulls up through a high-threshold
PMOS near its threshold, a few nanoseconds a stage even when it drives a
few femtofarads. The flop alone takes 24 ns from its clock to Q. The same
deck at ss_cold also shows that SLEEP reaches the clock gate's latch with no
margin: the latch's input settled 15.7 ns after the SLEEP edge, 1.5 ns
before the latch closed, and the state did not step at that fall.

The sleep rows still hold on this view. At ff_hot the sleep current with
the clock running is 1.460 uA, against 1.30 uA with the plain netlists, and
0.221 and 0.245 uA with the clock stopped low and high (``signoff sim
signoff/awaro.toml sleep --corner ff_hot``, same tree).

Access enable and sequencer rebuilt for the cold corners
--------------------------------------------------------

The cause of the lost wake-up is the kit cells themselves at 1.0 V and
0 C: on their extraction a flop takes 24 ns from its clock to Q, and a
state step of the old sequencer, clocked at the CLK fall, took 45 ns to
reach CLK_EN against the 35 ns low phase. Four attempts led to the block
as it is now, each run with ``signoff sim signoff/awaro.toml BENCH
--corner C`` on the working tree of 2026-12-25 above commit 6942484:

1. The old state machine with larger kit cells on the path from the clock
   to CLK_EN. CLK_EN came 29.0 ns after the fall at sf_cold, 6 ns before
   the next rise, and at ss_cold SLEEP still reached the clock gate's latch
   after it closed, so the state did not step at that fall. Not kept.
2. CLK_EN and READY registered beside the sequencer in the macro's own
   standard-threshold cells (the leaf ``aon_reg``, a master-slave
   transmission-gate flop with an asynchronous reset), with the state
   machine still stepping at the fall behind a delay line for SLEEP. That
   took CLK_EN off the kit cells' path, but the sleep current at ff_hot
   rose to 2.196 uA, over the 2 uA, 0.676 uA of it in the delay line, and
   in ``wake_cancel`` at ss_cold and sf_cold CLAMP never rose. That row had
   run at tt alone. The same case on the tree of commit 6942484 fails in
   the same way at both cold corners (CLAMP at 9 uV and 42 uV when SLEEP
   falls), so on its extraction the block as released had not raised
   CLAMP three cycles after the request either.
3. A deck of the extracted kit flops (``dfrtp``, ``dfstp``, ``dfxtp``,
   ``dfrbp``, ``dfbbp``, ``dfsbp`` and ``dfrtn``, seven captures each)
   found the reason. Clocked high for 35 ns, as a flop that takes the CLK
   fall through an inverter is, ``dfrtp``, ``dfrbp``, ``dfxtp`` and
   ``dfbbp`` let a D edge that came 20 ns into the high phase through to Q
   at ss_cold and sf_cold, 3 of 7 captures wrong. With 25 ns high they held
   at ss_cold but not at sf_cold, and with 15 ns high they held at both.
   ``dfstp`` and ``dfsbp`` lost 4 of 7 even with 15 ns high. With the plain
   cell netlists, and at tt on the extraction, every flop held in every
   case. Whether the cells or their extraction cause this was not settled
   here. So every kit flop in the macro is now a ``dfbbp`` clocked at the
   CLK rise, whose high phase is 15 ns, and the
   sequencer became four sample flops that take the registered access
   enable at each rise. The one-times clock gate's output took 13 ns to
   rise at sf_cold, so the gate is four times.
4. The first cut of that sequencer shifted a sample into every flop on a
   wake as well, so the energy bench's first three reads after reset each
   carried 0.14 pJ of sample steps and ``read_energy`` read 2.570 pJ at
   tt. Setting every flop in the step that finds the macro awake (an OR in
   front of each flop) brought it to 2.417 pJ, but at sf_cold the OR added
   to the 24 ns of the flop before it made the second flop miss its step,
   so CLAMP rose a cycle late and ``wake_cancel`` found it low when SLEEP
   fell. The flops now take one another directly and a wake sets them all
   at once through their asynchronous set, with no clock. The gate's
   enable is one AOI, so AWAKE falling opens it through a single stage.

The macro around the sequencer holds the timing that the kit cells cannot.
AWAKE, CLK_EN and READY come from ``aon_reg`` flops at the fall, and an
``aon_reg`` at the rise records that an access was accepted. The header's
gate and the clamps' gate take SLEEP and that record, so the header turns
on as SLEEP falls, and the clamps and the header follow the sequencer only
while no access is enabled or running. The sequencer's timing at the cold
corners then sets only how soon after a request the clamps go on and the
header turns off: after the second and the fourth rise, where the plan had
them at the first and the second fall.

In the clean-clone run of ``make test`` at commit 37fc231 CLK_EN
settles 24.8 ns before the next rise at worst (``timing_clk_en_settle`` at
ss_cold and sf_cold, 24.9 ns in the wake bench), READY follows the fall by
9.67 ns at worst, the read issued with the release is taken at every
corner, and the wake-up is 79.8 ns at sf_cold. At ff_hot CLAMP rose
88.1 ns and HDR_N 188.3 ns after the fall that sampled SLEEP high, that is
3.1 and 3.3 ns after the second and the fourth rise.

The sleep current with the clock running is where this costs most. At
ff_hot it is 1.973 uA, 27 nA under the 2 uA, against 1.460 uA for the
released block on the same view, and 0.308 and 0.331 uA with the clock
stopped low and high (same run). The access enable's register is
clocked at every fall, and the four-times clock gate's latch sees every
clock edge; the rise was not split between them and the rest of the clock
load here.

The routed block's nets were named by Yosys as ``_0_``, ``_1_`` and so
on. The sign-off command's extraction strips a net name's outer
underscores, so ``_0_`` became node 0, ngspice's ground, and an early run of
the sleep bench drew 62 uA through it. ``flow/write_spice.tcl`` now names
them ``net_0_`` and so on; the naming itself stays on the pending list as a
tool item.
