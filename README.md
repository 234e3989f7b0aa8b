# Awaro

Awaro is a 256-bit SRAM hard macro, 16 words of 16 bits, in SKY130 for 1.0 to
1.2 V and 0 to 70 C. Every cell is a 9T cell with a single-ended read port
that equalizes read-bitline leakage: an unselected cell leaks the same current
onto its read bitline whether it stores 0 or 1. A PMOS header turns the
periphery off in sleep while the array keeps its data on VDD, and a small
always-on domain (clock buffer, sleep and wake sequencer, clamps and output
isolation) brings the macro back within a stated wake-up time.

```
          A[3:0] CEN WEN  D[15:0]              CLK RST_N SLEEP
              |    |   |     |                    |    |    |
        +-----v----v---v-----v------+     +-------v----v----v--------+
        | input latches, control    |     | always-on: CLK buffer,   |
        | (closed from CLK rise to  |<----| sleep/wake sequencer,    |--> READY
        |  the last wordline fall)  | PCLK| clock gates, header and  |
        +---+-----------+-----------+     | clamp drivers            |
            |           |  VDDP (gated)   +---+-------------+--------+
  +---------v---+   +---v---------------+   +-v------+      | CLAMP
  | NAND-NOR    |   | write drivers x16 |   | PMOS   |      |
  | decoder,    |   | (WBL, WBLB)       |   | header |      |
  | row drivers |   +---+---------------+   +--------+      |
  | RWL RWLB WWL|=======|=== 16 x 16 9T array (VDD) ====    |
  | x16 rows    |<-NMOS clamps on every wordline (always-on)-+
  +-------------+   | RBL x16
                    | PMOS precharge, skewed-inverter sense
                    | output register --> always-on isolation NOR --> Q[15:0]
```

## Results

The macro reads and writes correctly at all five corners of the
specification and at 0.9 V, wakes from sleep within 80 ns through a stated
board supply and draws 1.97 uA asleep at ff_hot with the clock running,
counting every input pin, against 2 uA. The core is drawn in Magic: 16 read
columns, a row slice beside each row and a column I/O slice under each column, abutted with no router, 93.56 um by 95.96 um,
which is 8978.0 um² or 35.1 um² a bit (printed by `layout/core.tcl`). The
column, both slices and the whole core pass DRC and LVS, and the core writes
and reads back two words on its own extraction. In every whole-macro bench
the read columns, row slices and I/O slices are their extraction, the
sequencer is the extraction of its routed block, and the self-timed copies
in the control block carry their twins' extracted wiring. On that netlist
every row of the specification is met but one: the worst read takes
2.41 pJ at tt against 2 pJ. The drawn I/O slices' wiring, mostly
the output registers' clock phases, costs about 0.4 pJ of it. The row stays
in `signoff/pending` after three recorded attempts (design notes, "Read
energy on the extracted I/O slice"). The separation model's high level lies
within 0.8 mV of the extracted column's at every corner. The sequencer
passes its Icarus testbench on the RTL and on the routed netlist, and the
stock OpenROAD flow routes it with no violation and positive slack at both
Liberty corners. The datasheet is `doc/datasheet.md`.

The table gives every row at every corner where it runs, from one sign-off
run of the whole configuration, which ended SIGNOFF OPEN with `read_energy`
as its only open item (`make test` on a clean clone, which runs `signoff run
signoff/awaro.toml`, 2026-12-25, commit 37fc231, 43 minutes for this
configuration). It was made by `scripts/results_table.py` from that run's
`values.csv`. Rows with a sample statistic give the statistic.
`write_margin` gives the least of its 40 samples, and `write_margin_macro`
the mean less 3 sigma. In the Netlist column, signoff says `schematic` when
any cell of the bench has no layout, and `configured` for the sequencer's
bench and flow, which run no transistors. In every whole-macro bench and in
`column_read` the columns, row slices and I/O slices are their Magic
extraction, in every whole-macro bench the routed sequencer is too, `write_margin_macro` drives two extracted columns through two
extracted I/O slices, and `model` reads the extracted column. The other
cells are the xschem schematics and the hand-written SPICE levels, with
estimated wire loads only for the lines that are not drawn yet. The model's
rows compare the model, fitted to schematic cell runs, with the extracted
column.

| Row | Limit | Unit | tt | ss_cold | ff_hot | fs_hot | sf_cold | Netlist |
|---|---|---|---|---|---|---|---|---|
| `pattern_typical` | at least 512 | bits | 512 |  |  |  |  | schematic |
| `pattern_corners` | at least 512 | bits | 512 | 512 | 512 | 512 | 512 | schematic |
| `read_access` | at most 12 | ns |  | 3.33 |  |  |  | schematic |
| `read_separation` | at least 200 | mV |  |  | 1227 |  |  | schematic |
| `write_margin` | at least 100 | mV | fs_hot temp=0: 207 |  |  |  |  | schematic |
| `sleep_current` | at most 2 | uA |  |  | 1.97 |  |  | schematic |
| `sleep_retention` | at least 256 | bits |  |  | 256 |  |  | schematic |
| `wake_up` | at most 100 | ns | 64.1 | 75.2 | 62.1 | 65.8 | 79.8 | schematic |
| `read_energy` | at most 2 | pJ | 2.41 |  |  |  |  | schematic |
| `model_agreement` | at most 15 | % | 0.0466 | 0.0411 | 0.0296 | 0.0223 | 0.0766 | schematic |
| `sequencer_bench` | at most 0 |  | 0 |  |  |  |  | configured |
| `sequencer_reset` | at most 0 |  | 0 |  |  |  |  | configured |
| `sequencer_route` | at most 0 |  | 0 |  |  |  |  | configured |
| `sequencer_setup_slow` | at least 0 | ns | 27.3 |  |  |  |  | configured |
| `sequencer_hold_slow` | at least 0 | ns | 3.08 |  |  |  |  | configured |
| `sequencer_setup_fast` | at least 0 | ns | 28.7 |  |  |  |  | configured |
| `sequencer_hold_fast` | at least 0 | ns | 0.106 |  |  |  |  | configured |
| `read_access_stretch` | at most 8 (stretch) | ns |  | 3.33 |  |  |  | schematic |
| `pattern_low_supply` | at least 512 (stretch) | bits | tt vdd=0.9: 512 |  |  |  |  | schematic |
| `read_current_spread` | sigma/mean of 40 samples (stretch) |  | 0.0464 |  |  |  |  | schematic |
| `address_map` | at least 256 | bits | 256 |  |  |  |  | schematic |
| `column_register` | at least 16 | bits | 16 | 16 | 16 | 16 | 16 | schematic |
| `timing_sample_delay` | at least 14, at most 16 | ns | 14.8 | 14.6 | 14.9 | 14.5 | 15.2 | schematic |
| `pattern_sample_delay` | at least 14, at most 16 | ns | 14.9 | 14.7 | 14.9 | 14.6 | 15.3 | schematic |
| `column_sample_delay` | at least 14, at most 16 | ns | 14.9 | 14.6 | 14.9 | 14.5 | 15.1 | schematic |
| `timing_clk_to_rwl` | at most 6 | ns | 2.1 | 5.73 | 1.11 | 3.12 | 5.09 | schematic |
| `timing_input_hold` | at least 1 | ns | 3.66 | 1.71 | 4.16 | 3.22 | 1.89 | schematic |
| `timing_write_release` | at least 0.5 | ns | 2.36 | 6.79 | 1.34 | 3.23 | 7.04 | schematic |
| `timing_latch_reopen` | at least 0.5 | ns | 1.24 | 3.35 | 0.54 | 1.94 | 3.12 | schematic |
| `timing_latch_reopen_write_after_reset` | at least 0.5 | ns | 1.51 | 4.35 | 0.798 | 1.94 | 4.71 | schematic |
| `timing_latch_reopen_read_after_write` | at least 0.5 | ns | 1.25 | 3.35 | 0.54 | 2.03 | 3.12 | schematic |
| `timing_latch_reopen_read_after_read` | at least 0.5 | ns | 1.24 | 4.04 | 0.593 | 2 | 3.29 | schematic |
| `timing_latch_reopen_write_after_read` | at least 0.5 | ns | 1.51 | 4.49 | 0.798 | 1.94 | 4.85 | schematic |
| `timing_latch_reopen_read_after_idle` | at least 0.5 | ns | 1.26 | 3.56 | 0.542 | 2.03 | 3.12 | schematic |
| `timing_latch_reopen_write_after_idle` | at least 0.5 | ns | 1.51 | 4.46 | 0.799 | 1.94 | 4.78 | schematic |
| `timing_write_release_write_after_reset` | at least 0.5 | ns | 2.36 | 6.79 | 1.34 | 3.24 | 7.13 | schematic |
| `timing_write_release_write_after_read` | at least 0.5 | ns | 2.36 | 6.99 | 1.34 | 3.24 | 7.04 | schematic |
| `timing_write_release_write_after_idle` | at least 0.5 | ns | 2.36 | 6.95 | 1.34 | 3.23 | 7.19 | schematic |
| `sleep_pulse_cells` | at least 256 | bits | 256 | 256 | 256 | 256 | 256 | schematic |
| `sleep_pulse_read` | at least 16 | bits | 16 | 16 | 16 | 16 | 16 | schematic |
| `sleep_pulse_wake_read` | at least 16 | bits | 16 | 16 | 16 | 16 | 16 | schematic |
| `timing_read_flag_hold` | at least 0.5 | ns | 1.55 | 5.61 | 0.91 | 2.16 | 6.79 | schematic |
| `timing_q_held` | at least 64 | bits | 64 | 64 | 64 | 64 | 64 | schematic |
| `timing_clk_en_settle` | at least 5 | ns | 31.8 | 24.8 | 33.4 | 30.9 | 24.8 | schematic |
| `timing_ready_delay` | at most 30 | ns | 2.77 | 9.55 | 1.42 | 3.67 | 9.61 | schematic |
| `wake_clk_en_settle` | at least 5 | ns | 31.9 | 24.9 | 33.4 | 31.2 | 25.1 | schematic |
| `wake_ready_delay` | at most 30 | ns | 2.85 | 9.67 | 1.39 | 3.63 | 9.52 | schematic |
| `timing_rwlb_overlap` | at most 20 | mV | 0 | 0 | 0 | 0 | 0 | schematic |
| `timing_precharge_overlap` | at most 20 | mV | 0 | 0 | 0 | 0 | 0 | schematic |
| `timing_sample_overlap` | at most 20 | mV | 0 | 0 | 0 | 0 | 0 | schematic |
| `timing_clamped_wordlines` | at most 100 | mV | 18.5 | 15.6 | 22.2 | 29.2 | 7.57 | schematic |
| `sleep_request_read` | at least 16 | bits |  |  | 16 |  |  | schematic |
| `sleep_entry` | at least 256 | bits |  |  | 256 |  |  | schematic |
| `sleep_settled` | at most 20 | mV |  |  | 2.68 |  |  | schematic |
| `sleep_pin_current` | at most 20 | nA |  |  | 5.3 |  |  | schematic |
| `sleep_current_clock_low` | at most 2 | uA |  |  | 0.308 |  |  | schematic |
| `sleep_current_clock_high` | at most 2 | uA |  |  | 0.331 |  |  | schematic |
| `wake_cells` | at least 256 | bits | 256 | 256 | 256 | 256 | 256 | schematic |
| `wake_reset_cells` | at least 256 | bits | 256 | 256 | 256 | 256 | 256 | schematic |
| `wake_reset_read` | at least 16 | bits | 16 | 16 | 16 | 16 | 16 | schematic |
| `wake_cancel` | at most 100 | ns | 64.1 | 72.3 | 62.1 | 65.8 | 80.4 | schematic |
| `wake_supply_dip` | at most 50 | mV | 10.4 | 1.02 | 18.6 | 7.86 | 1.3 | schematic |
| `wake_vddp_settled` | at least 95 | % | 100 | 99.7 | 99.9 | 100 | 99.7 | schematic |
| `wake_reset_supply_dip` | at most 50 | mV | 11 | 0.94 | 18.3 | 8.06 | 1.23 | schematic |
| `wake_reset_vddp_settled` | at least 95 | % | 100 | 99.9 | 99.9 | 100 | 99.9 | schematic |
| `energy_reads` | at least 96 | bits | 96 |  |  |  |  | schematic |
| `energy_toggle_reads` | at least 32 | bits | 32 |  |  |  |  | schematic |
| `model_separation` | at least 200 | mV |  |  | 1163 |  |  | schematic |
| `write_margin_macro` | at least 100, 3sigma of 40 samples | mV | fs_hot temp=0: 139 |  |  |  |  | configured |
| `rbl_leakage_spread` | sigma/mean of 40 samples (stretch) |  | 0.231 |  | 0.499 |  |  | schematic |
| `sense_trip_spread` | sigma of 40 samples (stretch) | mV | 16.5 |  |  |  |  | schematic |
| `header_drop_pattern` | at most 50 | mV | 13.5 | 14.7 | 34 | 10.1 | 14.8 | schematic |
| `header_drop_energy` | at most 50 | mV | 13.5 | 16.8 | 33.9 | 9.07 | 15.3 | schematic |
| `model_high_level` | at most 5 | mV | 0.502 | 0.405 | 0.34 | 0.216 | 0.749 | schematic |

Against the previous release (commit 23ace1d), these figures moved by more
than 1 %, and why:

- The routed sequencer now runs as its Magic extraction in every
  whole-macro bench. On that view its kit cells, clocked at the CLK fall,
  lost the first access after a wake at ss_cold and sf_cold, so the access
  enable is now registered at the fall in the macro's own flops beside the
  sequencer, and the sequencer samples it at the rise (design notes,
  "Access enable and sequencer rebuilt for the cold corners"). CLK fall to
  READY (`timing_ready_delay`) fell from 21.3 to 9.61 ns at sf_cold and
  from 3.5 to 2.77 ns at tt, and `timing_clk_en_settle` rose from 10.5 to
  24.8 ns at sf_cold. The wake-up moved by under 1 % (79.8 ns at sf_cold).
  The sequencer's flops capture at the rise of the 50 ns cycle, so its
  setup slack is 27.3 and 28.7 ns at the slow and fast Liberty corners,
  against 2.28 and 4.53 ns, and its hold slack moved by 21 to 24 %.
- The sleep current with the clock running rose from 1.30 to 1.97 uA,
  against 2 uA, and with the clock stopped low and high from 0.22 and
  0.249 to 0.308 and 0.331 uA. The sequencer's extraction alone took it to
  1.460 uA on the released logic (design notes, "Wake-up lost at ss_cold
  and sf_cold with the sequencer's parasitics"); the rest came with the
  access enable's registers and the four-times clock gate, and was not
  split further. The input pins' current in sleep fell from 7.35 to
  5.3 nA. SLEEP now enters the macro's own gates in place of the
  sequencer's kit cells; this move was not split further either.
- `read_energy` rose from 2.35 to 2.41 pJ at tt, and the idle cycle from
  0.505 to 0.537 pJ, with the sequencer's extraction and the access
  enable's registers, which are clocked in every cycle. The rise was not
  split by part, since `make energy-breakdown` does not run on the
  extracted core (`signoff/pending`).
- CLAMP is now driven by an inv_4 behind the clamps' own gate, and the
  idle word lines' peaks in `timing_clamped_wordlines` moved by up to 25 %
  (29.2 mV at fs_hot, against 100 mV). The supply dips at wake moved by up
  to 16 %, and the header droops by up to 26 % (`header_drop_pattern`) and
  8 % (`header_drop_energy`) at the cold corners, which these peaks do with
  every change of load. We did not split these moves.
- The replica's clock gate now takes the accepted-access register as its
  enable. The read flag's hold (`timing_read_flag_hold`) rose by 15 % at
  ff_hot (0.791 to 0.91 ns), the latch reopen rows moved by up to 10 %
  (3.47 to 3.12 ns after an idle cycle at sf_cold), and the write release,
  the input hold, CLK to RWL and the sample delays by under 3 %. We did not
  split these moves.
- New own rows: `wake_clk_en_settle` and `wake_ready_delay` (CLK_EN's
  settle before the next rise and READY after the fall that wakes the
  macro; least 24.9 ns and most 9.67 ns, at ss_cold) and
  `sleep_pulse_wake_read` (a read in a one-cycle wake). `wake_cancel` now
  runs at every corner, 80.4 ns at worst, at sf_cold. At ss_cold and
  sf_cold the previous logic, simulated with the sequencer's extraction,
  had not raised CLAMP three cycles after the request.

The read column alone and the core were signed off in the same clean-clone
run (commit 37fc231). The read column (`signoff/read_column.toml`) ended
SIGNOFF PASS with no DRC errors, an LVS match and its extraction (260.6 um²,
126.9 fF of wiring). Its planted layout slip (the RBL via at the foot left
out) was caught by LVS. The core (`signoff/core.toml`) ended SIGNOFF PASS:
DRC, LVS and extraction of the column, the row slice (111.1 um², 42.1 fF),
the I/O slice (123.2 um², 48.4 fF) and the core (8978.0 um², 3517.8 fF,
3696 devices), every word-line edge of the row slice settled within 10 ns at
tt, ss_cold and ff_hot, both values written and read through the I/O slice,
and 32 of 32 bits through the core at each of the three corners. The core's
planted slip (one
row's tap via left out) was caught by LVS. The main
configuration's three planted faults were caught too: M9's gate on RWL by
`read_separation`, M8's gate on QB in the bitcell's schematic by the model's
own row `model_separation`, and HDR_N taken from the second sample flop, as
CLAMP is, by the sequencer's testbench.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | | 1.0 to 1.2 V; array and always-on logic |
| CLK | input | always-on | 20 MHz, 15 ns high phase, which is the read and write window |
| RST_N | input | always-on | asynchronous reset, active low; the macro resets asleep; hold it low while VDD rises and until VDD is within 1.0 to 1.2 V, since the sequencer's flops and the access enable's registers power up in any state and some states turn the header off with the clamps released |
| SLEEP | input | always-on | sleep request, sampled at CLK fall |
| READY | output | always-on | high when an access at the next CLK rise will be accepted; changes at CLK fall |
| CEN, WEN | input | periphery | chip enable and write enable, active low |
| A[3:0], D[15:0] | input | periphery | word address, write data |
| Q[15:0] | output | periphery, isolated | read data; changes at CLK fall and is held low in sleep |

Every input changes 5 ns after CLK rises. An access at a rise for which READY
was low, or with CEN high, leaves the array unchanged.

## Using the project

```
make sim             # the pattern testbench at typical, through signoff sim
make test            # Python tests, signoff run on each configuration, then signoff/pending
make sequencer-bench # the sequencer's Icarus testbench, RTL and routed netlist
make sequencer-flow  # the sequencer through the stock OpenROAD flow, with route and slack figures
make model-sweep     # separation model over supply and temperature, outside CI
make sleep-breakdown # sleep current by supply domain and input pin at ff_hot
make energy-breakdown # read energy by supply domain and by part at tt; stops on the extracted slices, see signoff/pending
make copy-loads      # wiring of the self-timed copies from the leaves' extraction, spice/copy_loads.spice
```

The datasheet (`doc/datasheet.md`) takes its timing and characteristics
tables from a sign-off run, and its plots from that run and from short runs
of its own (`column_alone` at ff_hot and ss_cold, `wake` at tt), outside CI.
`RUN` is the run's folder and `RUN_TEXT` names it:

```
make datasheet-tables RUN=build/signoff/awaro RUN_TEXT='signoff run signoff/awaro.toml, DATE, commit HASH'
make datasheet-plots RUN=build/signoff/awaro RUN_TEXT='signoff run signoff/awaro.toml, DATE, commit HASH'
```

Both need `model/results/sweep.csv` and the model bench in the run, or
`DATASHEET_FLAGS=--no-model`, which leaves the model's rows and plots out and
says so.

`make` netlists the leaf cells from `xschem/`, takes the sequencer from
`rtl/` through the stock OpenROAD flow, writes the routed block as a SPICE
subcircuit of kit cells and streams its GDS, whose Magic extraction the
whole-macro testbenches simulate, and draws the read column, the row
slice, the I/O slice and the core in Magic. The whole-macro testbenches in `benches/` are
written by `benches/macro_bench.py` (`make decks`), and so is
`column_read`. `write_margin`, `write_margin_macro`, `cell_read`,
`sense_trip`, `column_alone`, `row_slice`, `io_slice` and `core_alone` are
written by hand.

The separation model in `model/` is the command bench `model`. At each
corner it simulates the bitcell (its read currents, leakage and the charge
that a read row takes from RBL), the sense stage and the precharge release
with 40 mismatch samples, probes the RBL and X capacitance of the extracted
column and reads its coupling capacitors, predicts the levels, separation,
sense error and bit-error rate, and then reads the extracted column again,
with the equalizer and with every RWLB held low, to compare. `make model-sweep` runs it over
0.9 to 1.2 V and 0, 27 and 70 C at tt and ff, about ten minutes with three
runs at a time, and writes `model/results/sweep.csv`.

The project needs `signoff`, the sign-off command of this machine, which runs
every bench at every corner of `signoff/awaro.toml`, `signoff/read_column.toml`
and `signoff/core.toml` and judges the rows of the specification. Only a run whose last line says
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed
in `signoff/pending`. The other tools are ngspice 45, xschem, Yosys, Magic
(the column, the slices and the core, `make layout`), Netgen, KLayout's Python module (the
pictures of the column and the core, `make layout-png`), Icarus Verilog and the
OpenROAD flow scripts under `$FLOW_HOME` (the sequencer) and Python 3 with
pytest, numpy and scipy (and matplotlib for the datasheet's plots).
`.ci/run` installs what it needs and runs `make test`, with as many
simulations at a time as the free memory allows at 3.5 GB a run (at most six
on a 23 GB machine). On a clean clone with an empty HOME it took 48 minutes
at commit 37fc231, most of it the sign-off run of `signoff/awaro.toml`
(43 minutes, against 50 minutes at commit 23ace1d). Its longest runs are
`pattern`, about 16 minutes a corner, `sleep`, about 14 minutes, and
`address`, about 9 minutes. In a run at commit 907b4bc, where more of them
started together, `pattern` took 26 minutes and `sleep`, `energy` and
`column_read` ran past their time-outs, which were then raised.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (bitcell, precharge, sense, registers, latches, gates, header, clamp) |
| `spice/` | read column, row slice, I/O slice, core, predecoder, control, periphery, top |
| `rtl/` | sleep and wake sequencer and its make rules |
| `tb/` | testbench of the sequencer, its reference model and a model of the always-on gates around it |
| `flow/` | OpenROAD flow configuration, constraints, timing, pin-layer and SPICE scripts of the sequencer |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `layout/` | Magic scripts of the read column, the two slices and the core, and the script of their pictures |
| `model/` | separation model of the read column, its command bench and its sweep; `results/sweep.csv` from `make model-sweep` |
| `scripts/` | sleep current by domain, read energy by part, corner crossings, results table, datasheet tables and plots, sequencer bench and flow, copy loads |
| `tests/` | Python tests and the planted circuit, layout and logic faults |
| `doc/` | datasheet and its plots, design review, design notes and the pictures of the column and the core |
