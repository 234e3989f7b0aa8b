Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification, and it was reviewed a second time once the first macro was
planned in detail. Each finding below was worked as a concrete failing case.
The fix is in the circuit or the sequencer, and the last column names the
bench or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - On wake, periphery latches power up at random during the CLK high
       phase and a clock-gated row select raises WWL against its clamp while
       the write drivers force random data, so a retained word is lost.
     - serious
     - The periphery clock PCLK comes from an always-on clock gate that is
       enabled only once the macro is awake. Latches power up transparent
       with PCLK low, no wordline rises except on a PCLK rise, and every
       wordline driver takes CLAMP.
     - ``wake`` and ``wake_reset`` check all 256 cells after the wake at
       every corner; ``sleep`` row ``sleep_retention``
   * - R2
     - With the clock running in sleep, the always-on clock buffer keeps
       switching the periphery's clock pins, 1.4 to 7.9 uA at ff_hot.
     - serious
     - PCLK is held low in sleep by the always-on clock gate.
     - ``sleep`` measures supply current with CLK running
   * - R3
     - Three sequencer flops clocked at 20 MHz cost about 1 uA in sleep.
     - serious
     - The sequencer's state flops sit behind a kit clock gate that closes
       in sleep, so only that gate's latch and the PCLK gate see the clock.
     - ``sleep`` row ``sleep_current``
   * - R4
     - The non-inverting register output through the isolation NOR reads
       0xAAAA as 0x5555.
     - serious
     - The register's QB drives the NOR, so Q equals the stored bit.
     - ``pattern`` compares every Q bit with the word written
   * - R5
     - A read accepted with the sleep request returns zeros because CLAMP
       forces Q low before the sample.
     - serious
     - CLAMP rises one fall after the request and the header turns off one
       fall after that, so the last Q stays valid for a cycle.
     - ``sleep`` reads at the request (row ``sleep_request_read``)
   * - R6
     - SLEEP launched from a rising-edge flop and sampled at a rise gives a
       wake-up of about 116 ns.
     - serious
     - Inputs change 5 ns after the rise, SLEEP is sampled at CLK fall,
       HDR_N falls as soon as SLEEP falls, and the access at the next rise
       is accepted.
     - ``wake`` releases SLEEP 5 ns after a rise at every corner
   * - R7
     - Sampling at CLK fall plus a falling delay does not track RWL, which
       rises after a slow NOR3 pull-up, so the sample is not 15 ns after RWL
       at ss_cold.
     - minor
     - The sample clock runs from inverted PCLK through a copy of the RWL
       rising path with the same cells and loads.
     - ``pattern`` and ``column_read`` print ``sample_delay_ns``
   * - R8
     - SLEEP high for one cycle and low the next left the header and READY
       undefined.
     - minor
     - The sequencer is one state machine in which a wake cancels a pending
       header-off.
     - ``wake_cancel`` at tt, and the cancelled sleeps of the sequencer's
       Icarus testbench (row ``sequencer_bench``)
   * - R9
     - Six 25-minute pattern runs plus long sleep and wake runs overrun the
       CI budget.
     - serious
     - Sleep and wake data are set by ``.ic``, every bench sets
       ``minutes``, faults target short benches, and the pattern run's CPU
       time is recorded in the README. ngspice skips its model checks and
       uses KLU, and the macro decks step at 1 ns at most.
     - CI log; the tt ``pattern`` run time in the README
   * - R10
     - At 25 nA of leakage per cell the high RBL level droops 364 mV and
       leaves too little room above a 0.65 VDD trip.
     - minor
     - Leakage under 15 nA a cell and a trip near 0.6 VDD.
     - ``column_read`` prints ``sense_margin_mv`` at every corner it runs

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A decoder that ignores A[3:1] passes the checkerboard, because even
       and odd words hold the same data.
     - serious
     - No circuit change. A bench writes a distinct word to every address in
       ascending order and reads them back in descending order.
     - ``address`` (row ``address_map``)
   * - S2
     - Leaving reset with SLEEP low drops HDR_N and CLAMP together, so the
       wordline drivers ramp with no clamp while VDDP settles.
     - serious
     - After reset the header turns on at the first fall and the clamps
       drop only at the next fall.
     - ``wake_reset`` checks every cell and the first read at every corner
   * - S3
     - A sleep cancelled after CLAMP rose waits one more fall for READY, so
       the second-cycle read is dropped and the wake takes over 100 ns.
     - serious
     - CLAMP falls and READY and the clock enable rise together at the
       first fall that samples SLEEP low.
     - ``wake_cancel`` at tt (row ``wake_cancel``), and the sleep cancelled
       after CLAMP rose in the sequencer's Icarus testbench (row
       ``sequencer_bench``)
   * - S4
     - Precharge turns on through a short path at PCLK fall, before the
       register samples, so a read 1 loses its RBL level at the latch edge.
     - serious
     - Precharge turns on only after the sample clock has risen
       (PRE_N from the sample clock and inverted PCLK). The column bench
       drives PRE_N and the sample clock from the macro's own timing block.
     - ``column_read`` measures RBL at the register's clock edge
   * - S5
     - In a 1 us sleep at ff_hot, VDDP and the bitlines are still
       discharging, so the supply current reads low.
     - minor
     - The sleep bench takes its operating point asleep, so VDDP and the
       bitlines start at their leakage balance, and it reports how far they
       move over the current window.
     - ``sleep`` rows ``sleep_current`` and ``sleep_settled``

Review of the first cut
-----------------------

The first cut was run at all five corners, and ``column_read`` was run again
at ss_cold with probes on the clock, row and replica nets. R11 to R15 and R18
come from those runs and from the netlists; R16 and R17 come from working the
revised plan's mode changes and orderings by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ss_cold RWL rises 8.9 ns after CLK. The NOR3 row gate alone takes
       2.2 ns, and the NOR3 drivers put three PMOS in series on every
       wordline.
     - serious
     - NAND predecoders with the low pair clocked, a NOR2 per row and
       inverter drivers, with no more than two devices in series in any
       driver. Budget 6 ns from CLK to RWL at ss_cold.
     - ``timing`` row ``timing_clk_to_rwl`` (at most 6 ns) at every
       corner; ``pattern_corners``
   * - R12
     - Four stages buffer the replica row to the registers, so the register
       samples 22.3 ns after RWL at ss_cold and 23.1 ns at sf_cold.
     - serious
     - The replica is enabled only in read cycles, ends in a driver sized
       like the RWL driver, and its line is the registers' clock, loaded
       like a row.
     - own rows on the sample delay (15 +- 1 ns) in ``timing``,
       ``pattern`` and ``column_read`` at every corner
   * - R13
     - The write release and the latch reopening follow a fixed chain of
       eight inverters, which ends before the wordline falls at ss_cold.
     - serious
     - Both come from an element set at PCLK rise and cleared by an edge
       that trails every wordline fall, and forced transparent by CLAMP.
     - ``timing`` rows on the write release and latch reopen margins at
       every corner; ``pattern_corners``
   * - R14
     - VDDP droops 126 mV at tt and 201 mV at ff_hot over the pattern's
       accesses, against 50 mV.
     - serious
     - A wider pfet_01v8_hvt header and MOS decoupling on VDDP, sized
       together.
     - own rows on the lowest VDDP in ``pattern`` and ``energy`` at every
       corner; ``sleep_current``; ``wake_up``
   * - R15
     - ``column_read`` loads each row with 6 cells and pairs each pattern's
       high and low levels.
     - serious
     - Every row of the bench carries 16 cells, and the separation is the
       lowest high level less the highest low level.
     - ``read_access``, ``read_separation``
   * - R16
     - With inverter drivers RWLB idles high, so the 16 RWLB drivers fight
       their clamps whenever VDDP is on and CLAMP is high.
     - serious
     - The gate in front of each RWLB inverter takes the row select, RWL
       and CLAMP.
     - ``timing`` row on the highest wordline while CLAMP is high, taken
       from 2 ns after the start of the deck; ``wake_reset``
   * - R17
     - A 0.5 ns margin on the interlocked pairs cannot hold at ff_hot
       without a row path far over budget at ss_cold.
     - serious
     - Interlocked pairs are judged by their RBL disturbance, under 20 mV
       at every corner.
     - ``timing`` rows at every corner
   * - R18
     - Sleep current is 1.10 uA at ff_hot, most of it the always-on CLK
       buffer charging its load at 20 MHz.
     - minor
     - Only the gates that must see the clock in sleep hang on the
       always-on clock.
     - ``sleep_current``; the breakdown in the design notes

Review of the release
---------------------

The release that first signed off was read again for places where a passing
row hides how the macro behaves in a chip: the leaf netlists, the SPICE
levels, the benches, the layout script and the model. R19 and R23 were
confirmed by runs on a copy of that release, R20 to R22 come from the
reviewer's own runs, and L1 moves a locked row to the right corner. A second
reading of the fixes gave P1 to P5, which changed them before they were
built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The write-margin row ran at sf_cold, but in this kit sf has the fast
       NMOS and the slow PMOS, so it judged the easiest mixed corner for
       writing (357 mV) and not the worst (146 mV at fs).
     - serious
     - The row runs at fs, 1.0 V, 0 C, and the stand-in own row is gone.
       The pass gates are 1.00 um wide (see R20).
     - ``write_margin`` at fs_hot, 0 C, 40 samples
   * - R19
     - Every input latch took its pin on a pass-gate diffusion whose n-well
       is VDDP, so a pin held high in sleep back-powered the periphery (VDDP
       at 0.81 to 0.94 V, 0.56 to 0.74 uA from the pins), and the sleep
       figure counted VDD only.
     - serious
     - A minimum inverter in front of every latch's pass gate, so each pin
       sees gates only. The sleep figure counts VDD and every pin, with the
       inputs parked low and high and the clock running, stopped low and
       stopped high.
     - ``sleep`` at ff_hot: ``sleep_current``, ``sleep_pin_current``,
       ``sleep_current_clock_low``, ``sleep_current_clock_high``; VDDP in
       sleep printed
   * - R20
     - With WWL and the write drivers on a VDDP 50 mV low and the drawn
       bitlines, the margin at fs, 1.0 V, 0 C was 55 mV for the mean less 3
       sigma of 40 samples.
     - serious
     - Pass gates widened from 0.64 to 1.00 um, and the column redrawn and
       signed off again.
     - ``write_margin_macro`` (mean less 3 sigma, 40 samples);
       ``signoff run signoff/read_column.toml``
   * - R21
     - The energy bench toggled only A0, and WE, PCLK, the address and data
       lines carried no wire load, so the worst read was never run.
     - serious
     - The bench alternates addresses 0 and 15 (every address bit and every
       Q toggles, every RBL is discharged), every periphery net carries its
       wire estimate at 1.9 times 0.15 fF/um, the breakdown by domain is in
       the design notes, and the charge was taken first from the clock
       tree, the clock front and the data latches' clock.
     - ``read_energy`` at tt, not met (listed in ``signoff/pending``);
       ``scripts/energy_breakdown.py``
   * - R22
     - Every bench fed VDD from an ideal source, so the header's inrush at
       wake could not show.
     - serious
     - ``wake``, ``wake_reset`` and ``wake_cancel`` take VDD through 1 Ohm
       and 1 nH with 100 pF at the pin, and print the peak current, the dip
       and VDDP at the CLAMP fall. No staging was needed.
     - ``wake_supply_dip``, ``wake_vddp_settled``,
       ``wake_reset_supply_dip``, ``wake_reset_vddp_settled`` at every
       corner
   * - R23
     - The model's droop of the high level was 1.8 to 3.7 times the
       column's, and its error in percent hid it.
     - serious
     - The read row's charge comes from a bitcell bench with the drawn X
       wiring, plus the precharge release and the drawn coupling, divided
       by the bitline alone. The equalizer's effect is printed from a column
       read with every RWLB low.
     - ``model_high_level`` at every corner; ``make model-sweep``
   * - P1
     - Read energy at every corner within 2 pJ cannot close, and the harsher
       bench may push tt over the limit.
     - serious
     - The tt row stays the gate, and other corners are printed.
     - ``read_energy`` at tt; the crossings list
   * - P2
     - A header staged by a delay chain misses F0 at the cold corners.
     - serious
     - No staging. The dip and VDDP at the CLAMP fall are the rows.
     - as R22
   * - P3
     - The macro-level write margin could not be run as first written.
     - serious
     - A VDDP source 50 mV below VDD in a deck of two drawn columns, judged
       on the mean less 3 sigma.
     - ``write_margin_macro``
   * - P4
     - The core as first planned could not be abutted or checked.
     - serious
     - Per-row predecode taps, the foot redrawn first, the release and
       replica rows kept schematic.
     - not built yet; the drawn core is the next step, and is listed in
       ``signoff/pending``
   * - P5
     - The revised model still divided the shared charge by the bitline and
       X together.
     - serious
     - The read row's charge from the bitcell bench, divided by the bitline
       alone, less the couplings.
     - ``model_high_level``

Review of the read energy
-------------------------

The read-energy row was missed at 2.14 pJ after three attempts that resized
gates and shortened wires. The review asked what a read switches that a
read does not need (R24 to R27), and a reading of that plan against the
netlists hunted for ways in which each energy change breaks another row
(E1 to E6). The plan was fixed before the work started.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The worst read took 2.14 pJ at tt. The release row (a dummy write row
       of 16 cells with 1.00 um pass gates) and PCLK0 with the write
       predecoders fired in every read, the sample replica copied the read
       row's loads in full, and every output register clocked its own
       inverters.
     - serious
     - Each access type takes its own release, PCLK0 runs only in writes,
       the read flag and a quarter-scaled read release copy run on
       PCLK_READ, the replica's side loads are halved, the sequencer's flops
       are clocked only when a step can happen, and from the ranking the
       RWLB gate takes the active-low predecode lines and PRE_N is driven by
       one nor3 and two inv_4. The lighter register clock was built and
       withdrawn, since it raised the worst read in the merged macro.
     - ``read_energy`` (locked), 1.873 pJ at tt; the ranking in the design
       notes; every timing row at every corner
   * - R25
     - An idle cycle and a read with D toggling were never run, so neither
       charge showed in any figure.
     - minor
     - The energy bench prints both, and the datasheet gives them with
       their conditions.
     - ``energy`` (``idle_energy_pj``, ``toggle_read_energy_pj``);
       ``energy_toggle_reads``
   * - R26
     - The plan said VDDP settles within 10 ns of SLEEP falling, which holds
       only at ff_hot.
     - minor
     - The plan and the datasheet state the race at the cold corners.
     - ``wake_vddp_settled``, ``wake_reset_vddp_settled``
   * - R27
     - Two datasheet plots named a commit "with local changes".
     - minor
     - The plot script refuses a tree with uncommitted changes and takes the
       commit once, before any plot is written.
     - reading the datasheet
   * - E1
     - The sample line's rise is no release for reads: its order against
       the RWL fall had already inverted at sf_cold.
     - serious
     - Reads are released by the copy of the RWL fall path with five
       inverters behind it. PRE_N waits for LCLK, which waits for that
       release.
     - ``timing_latch_reopen`` and its rows for each transition, least
       margin at ff_hot; ``timing_precharge_overlap``
   * - E2
     - Gated by the write enable, PCLK0 would have left the read flag low in
       reads, so SCK would never fire.
     - serious
     - The read flag is clocked from PCLK_READ; PCLK0's enable is CLK_EN and
       WRITE_EN through a nand3 that CLAMP forces.
     - the timing bench's transitions, ``timing_q_held``,
       ``timing_read_flag_hold``
   * - E3
     - A self-timed RWL cannot stop the RBL near a third of the supply.
     - serious
     - The RBL swing is not a lever.
     - none needed
   * - E4
     - Halving the replica moves the sample.
     - minor
     - Side loads halved, sample checked at every corner before the read
       release was sized; clk_b keeps its two inverters; one LCLK inverter,
       since the input hold keeps over 2 ns at ss_cold.
     - ``timing_sample_delay``, ``pattern_sample_delay``,
       ``column_sample_delay``, ``timing_input_hold``
   * - E5
     - A one-cycle SLEEP pulse leaves a cycle with no PCLK and a stale read
       flag.
     - minor
     - A release fires only from this cycle's PCLK rise; a bench runs the
       pulse with a write issued into the gated cycle, then a read.
     - ``sleep_pulse`` rows at every corner
   * - E6
     - The plan's breakdown left out the sense stages and SO and the
       isolation NORs.
     - minor
     - The breakdown names every part above 0.05 pJ.
     - ``make energy-breakdown``; the design notes

Review of the energy release and of the core plan
-------------------------------------------------

The release that met the read-energy row was read again with the control
lines saved as waveforms (W1 to W3). The plan to draw the core was then
read against the netlists, looking for faults between the parts once the
drawn core replaces the schematic and its wire estimates (D1 to D8). D2, D3,
D4, D7 and D8 belong to the switch of the whole-macro benches to the
extracted leaves, and are covered by the runs on it. D3 found a real
shortfall: the worst read is over its row on the extracted core and stays
in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At 1.0 V and 0 C the sequencer's kit cells run near threshold, and
       CLK_EN and READY cross half supply about 21 ns after CLK falls
       (sf_cold and ss_cold), against 1.5 ns at ff_hot. Nothing guarded
       CLK_EN's arrival at the clock gates, and the datasheet gave no READY
       output time.
     - serious
     - The timing bench measures CLK fall to CLK_EN and to READY after the
       fall that ends the reset, at every corner. CLK_EN must be at 90 % of
       the supply 5 ns before the next rise, and READY at half supply within
       30 ns of the fall. The datasheet's timing table gives READY's delay.
     - ``timing_clk_en_settle``, ``timing_ready_delay``
   * - W2
     - An idle cycle still runs PCLK_READ, closes the input latches and
       lifts PRE_N for 15 ns, 0.365 pJ at tt.
     - minor
     - No change. The idle figure is printed, not gated, and a read clock
       gated by the latched chip enable would be the lever.
     - ``energy`` prints ``idle_energy_pj``
   * - W3
     - A cycle refused while READY is low, with CEN and WEN low, still
       raises WE and DCLK, so the write drivers swing their pairs for
       nothing.
     - minor
     - No change. PCLK0 is gated, so no WWL fires and nothing is written.
     - ``sleep_pulse_cells``
   * - D1
     - The row slices touch the array only through the metal 3 word lines,
       so with no router the core's VDDP, VSS and CLAMP fall apart into
       pieces and the row slices' taps have no rail.
     - serious
     - The row bus carries VDDP and VSS beside CLAMP and clamp_n. A corner
       block joins them to the foot straps and the I/O slices' lines.
     - LVS of ``core`` in ``signoff/core.toml``
   * - D2
     - ``column_read`` wires the deleted row decoder, and a listed core would
       hide the column's layout from the rows about ``read_column``.
     - serious
     - Simulation is hierarchical with the column, the row slice and the I/O
       slice as listed leaves. ``column_read`` uses the predecoder, 16
       extracted row slices and 16 extracted I/O slices, and its word lines
       carry no estimate.
     - ``read_access``, ``read_separation`` and ``column_sample_delay`` in
       ``signoff/awaro.toml``
   * - D3
     - The drawn core adds nets that never had an estimate, at 0.05 to
       0.1 pJ against 0.127 pJ of read-energy headroom.
     - serious
     - The worst read is measured on the extracted leaves before the switch
       (2.401 pJ against 1.906 pJ), and split by leaf and by net. The I/O
       slices carry 0.46 pJ of the growth. Two rewirings of the slice and a
       study of a two-band register followed.
     - ``read_energy`` (unmet, in ``signoff/pending``); design notes, "First
       figures on the extracted slices" and "Read energy on the extracted
       I/O slice"
   * - D4
     - The self-timed copies track lines, not gates, so the extraction moves
       the real RWL fall more than its copies.
     - serious
     - Each copy stage gets its twin's extracted node capacitance at the
       copy's scale, written by ``make copy-loads``. The row path also got a
       stronger read pre-driver and clock gate, since CLK to RWL came to
       6.60 ns at ss_cold.
     - ``timing_sample_delay``, ``timing_latch_reopen`` and
       ``timing_clk_to_rwl``; ``tests/test_copy_loads.py``
   * - D5
     - The column's planted fault patches the foot, which the redraw moves.
     - serious
     - The patch is remade on the redrawn foot and fails LVS again.
     - ``rbl_via_missing`` in ``signoff/read_column.toml``
   * - D6
     - ``core_alone`` from ideal sources would rest on a kinder drive than
       every other bench.
     - minor
     - Every source of the core's own rows drives through 1 kOhm with 1 ns
       edges.
     - ``row_slice``, ``io_slice`` and ``core_alone`` benches
   * - D7
     - Deleting the estimates also deletes each line's run from the control
       corner to the core's edge.
     - minor
     - That run keeps its 4.6 fF estimate until the macro is drawn.
     - the 4.6 fF runs in ``spice/predecoder.spice``, ``spice/control.spice``
       and ``spice/copy_loads.spice``
   * - D8
     - SCK among the copies' extracted loads would be counted twice.
     - minor
     - SCK's estimate goes, since its wire is in the I/O slices' extraction.
     - ``spice/control.spice``; ``timing_sample_delay``

Review of the extracted sequencer
---------------------------------

The routed sequencer was simulated as its extraction in every whole-macro
bench, and the wake-up failed at the cold corners (S1). Its logic and the
always-on gates around it were then read for a power-up with RST_N held
high (S2).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Extracted sequencer, ss_cold and sf_cold: CLK_EN 45 ns after the
       waking fall; next access lost.
     - serious
     - Access enable in own standard-threshold flops; sequencer samples it
       at CLK rise.
     - ``wake_up``, ``wake_clk_en_settle``, ``wake_cancel``
   * - S2
     - RST_N high while VDD rises: flops start in any state, some with the
       header off and the clamps released.
     - minor
     - Port tables and Operation: RST_N low until VDD is within 1.0 to
       1.2 V.
     - no bench; documents only
