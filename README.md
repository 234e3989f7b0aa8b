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
specification, at 0.9 V as well, wakes from sleep within 76 ns and draws
0.79 uA asleep. The read column is drawn in Magic, passes DRC and LVS, and
every bench that holds it simulates its extraction. The separation model
agrees with the extracted column within 4.7% at every corner, the sequencer
passes its Icarus testbench on the RTL and on the routed netlist, and the
stock OpenROAD flow routes it with no violation and positive slack at both
Liberty corners. The datasheet is `doc/datasheet.md`.

The table gives every row at every corner where it runs, from one sign-off
run of the whole configuration, which ended SIGNOFF PASS
(`signoff run signoff/awaro.toml`, 2026-12-23, commit 66b6a0c, 28 minutes with
five runs at a time). It was made by `scripts/results_table.py` from that
run's `values.csv`. Rows with a sample statistic give the statistic, and the
write margins give the least of their 40 samples. In the Netlist column,
signoff says `schematic` when any cell of the bench has no layout, and
`configured` for the sequencer's bench and flow, which run no transistors.
In every bench that holds the read column (`column_read`, `model` and all
whole-macro benches) the column is its Magic extraction, and the other cells
are the xschem schematics and the hand-written SPICE levels with estimated
wire loads. The model's rows compare the model, fitted to schematic cell
runs, with the extracted column.

| Row | Limit | Unit | tt | ss_cold | ff_hot | fs_hot | sf_cold | Netlist |
|---|---|---|---|---|---|---|---|---|
| `pattern_typical` | at least 512 | bits | 512 |  |  |  |  | schematic |
| `pattern_corners` | at least 512 | bits | 512 | 512 | 512 | 512 | 512 | schematic |
| `read_access` | at most 12 | ns |  | 3.43 |  |  |  | schematic |
| `read_separation` | at least 200 | mV |  |  | 1228 |  |  | schematic |
| `write_margin` | at least 100 | mV |  |  |  |  | 357 | schematic |
| `sleep_current` | at most 2 | uA |  |  | 0.789 |  |  | schematic |
| `sleep_retention` | at least 256 | bits |  |  | 256 |  |  | schematic |
| `wake_up` | at most 100 | ns | 63.6 | 70.9 | 61.9 | 65.4 | 75.8 | schematic |
| `read_energy` | at most 2 | pJ | 1.9 |  |  |  |  | schematic |
| `model_agreement` | at most 15 | % | 3.92 | 4.63 | 2.65 | 4.73 | 3.26 | schematic |
| `sequencer_bench` | at most 0 |  | 0 |  |  |  |  | configured |
| `sequencer_reset` | at most 0 |  | 0 |  |  |  |  | configured |
| `sequencer_route` | at most 0 |  | 0 |  |  |  |  | configured |
| `sequencer_setup_slow` | at least 0 | ns | 1.64 |  |  |  |  | configured |
| `sequencer_hold_slow` | at least 0 | ns | 2.29 |  |  |  |  | configured |
| `sequencer_setup_fast` | at least 0 | ns | 4.47 |  |  |  |  | configured |
| `sequencer_hold_fast` | at least 0 | ns | 0.103 |  |  |  |  | configured |
| `read_access_stretch` | at most 8 (stretch) | ns |  | 3.43 |  |  |  | schematic |
| `pattern_low_supply` | at least 512 (stretch) | bits | tt vdd=0.9: 512 |  |  |  |  | schematic |
| `read_current_spread` | sigma/mean of 40 samples (stretch) |  | 0.0464 |  |  |  |  | schematic |
| `address_map` | at least 256 | bits | 256 |  |  |  |  | schematic |
| `column_register` | at least 16 | bits | 16 | 16 | 16 | 16 | 16 | schematic |
| `timing_sample_delay` | at least 14, at most 16 | ns | 15.1 | 15.6 | 15.1 | 15.1 | 15.5 | schematic |
| `pattern_sample_delay` | at least 14, at most 16 | ns | 15.1 | 15.6 | 15.1 | 15.1 | 15.5 | schematic |
| `column_sample_delay` | at least 14, at most 16 | ns | 15.1 | 15.2 | 15 | 15 | 15.2 | schematic |
| `timing_clk_to_rwl` | at most 6 | ns | 1.85 | 4.9 | 1.04 | 2.98 | 4 | schematic |
| `timing_input_hold` | at least 1 | ns | 3.8 | 2.26 | 4.31 | 3.38 | 2.44 | schematic |
| `timing_write_release` | at least 0.5 | ns | 2.54 | 7.93 | 1.28 | 3.06 | 8.43 | schematic |
| `timing_latch_reopen` | at least 0.5 | ns | 1.45 | 4.33 | 0.752 | 1.87 | 5 | schematic |
| `timing_rwlb_overlap` | at most 20 | mV | 0 | 0 | 0 | 0 | 0 | schematic |
| `timing_precharge_overlap` | at most 20 | mV | 0 | 0 | 0 | 0 | 0 | schematic |
| `timing_sample_overlap` | at most 20 | mV | 0 | 0 | 0 | 0 | 0 | schematic |
| `timing_clamped_wordlines` | at most 100 | mV | 12.7 | 11.7 | 17.8 | 18.7 | 4.72 | schematic |
| `sleep_request_read` | at least 16 | bits |  |  | 16 |  |  | schematic |
| `sleep_entry` | at least 256 | bits |  |  | 256 |  |  | schematic |
| `sleep_settled` | at most 20 | mV |  |  | 0.0815 |  |  | schematic |
| `wake_cells` | at least 256 | bits | 256 | 256 | 256 | 256 | 256 | schematic |
| `wake_reset_cells` | at least 256 | bits | 256 | 256 | 256 | 256 | 256 | schematic |
| `wake_reset_read` | at least 16 | bits | 16 | 16 | 16 | 16 | 16 | schematic |
| `wake_cancel` | at most 100 | ns | 63.6 |  |  |  |  | schematic |
| `energy_reads` | at least 96 | bits | 96 |  |  |  |  | schematic |
| `model_separation` | at least 200 | mV |  |  | 1132 |  |  | schematic |
| `write_margin_fs_cold` | at least 100 | mV | fs_hot temp=0: 146 |  |  |  |  | schematic |
| `rbl_leakage_spread` | sigma/mean of 40 samples (stretch) |  | 0.231 |  | 0.499 |  |  | schematic |
| `sense_trip_spread` | sigma of 40 samples (stretch) | mV | 16.5 |  |  |  |  | schematic |
| `header_drop_pattern` | at most 50 | mV | 13.8 | 22 | 30.5 | 12.2 | 22.4 | schematic |
| `header_drop_energy` | at most 50 | mV | 5.65 | 8.23 | 14.1 | 5.47 | 8.24 | schematic |

The locked `write_margin` row runs at sf_cold, taken there as slow NMOS and
fast PMOS, but in the kit's models sf has the fast NMOS. The own row
`write_margin_fs_cold` holds the same limit at fs, 1.0 V, 0 C, the worst
corner for writing, and the mismatch is listed in `signoff/pending`.

The `timing` rows show why the macro works at every corner. The input
latches close at least 2.26 ns before the inputs change (ss_cold), the
write drivers let go at least 1.28 ns after WWL falls and the latches reopen
at least 0.75 ns after the last wordline falls (both at ff_hot), and no
interlocked pair moves RBL at all. RWL rises 4.90 ns after CLK at ss_cold,
against a budget of 6 ns.

At 0.9 V (`pattern_low_supply`, tt) the macro still reads all 512 bits. Of
the figures that `pattern` prints, the sample delay moves most with the
supply, 15.15 ns at 1.1 V and 15.49 ns at 0.9 V against at most 16 ns,
most likely because the inverter in front of the replica's clock gate is not in the
RWL path and slows as the supply falls.

The read column alone (`signoff run signoff/read_column.toml`, 2026-12-23)
ended SIGNOFF PASS with no DRC errors, an LVS match and its extraction
(260.5 um²). Its own row, the RBL separation of a read 0 and a read 1
15 ns after RWL rise with opposite neighbours, gave 1078 mV at tt, 984 mV
at ss_cold and 1163 mV at ff_hot on the extracted column (limit 200 mV).
The planted layout slip (the RBL via at the foot of the column left out)
was caught by LVS. The main configuration's three planted faults were
caught too: M9's gate on RWL by `read_separation`, M8's gate on QB in the
bitcell's schematic by the model's own row `model_separation`, and HDR_N
without its SLEEP term by the sequencer's testbench.

The tt run of `pattern` (3.3 us of the whole macro) took 659 s on
one thread in that run, by ngspice's own count, and held about 3.2 GB.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | | 1.0 to 1.2 V; array and always-on logic |
| CLK | input | always-on | 20 MHz, 15 ns high phase, which is the read and write window |
| RST_N | input | always-on | asynchronous reset, active low; the macro resets asleep |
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
make energy-breakdown # read energy by supply domain at tt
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
`rtl/` through the stock OpenROAD flow, and writes the routed block as a SPICE
subcircuit of kit cells for the macro. The whole-macro testbenches in `benches/` are
written by `benches/macro_bench.py` (`make decks`), and so is
`column_read`. `write_margin`, `write_margin_macro`, `cell_read`,
`sense_trip` and `column_alone` are written by hand.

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
every bench at every corner of `signoff/awaro.toml` and `signoff/read_column.toml`
and judges the rows of the specification. Only a run whose last line says
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed
in `signoff/pending`. The other tools are ngspice 45, xschem, Yosys, Magic
(the column layout, `make layout`), Netgen, KLayout's Python module (the
picture of the column, `make layout-png`), Icarus Verilog and the
OpenROAD flow scripts under `$FLOW_HOME` (the sequencer) and Python 3 with
pytest, numpy and scipy (and matplotlib for the datasheet's plots).
`.ci/run` installs what it needs and runs `make test`. On a clean clone with
an empty HOME it took 26 minutes on 8 cores and ended with both
configurations at SIGNOFF PASS (2026-12-23, commit 53f6887),
with six simulations at a time, which is what 23 GB of memory allows at
about 3.2 GB a run.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (bitcell, precharge, sense, registers, latches, gates, header, clamp) |
| `spice/` | read column, array half, row decoder, control, periphery, data path, top |
| `rtl/` | sleep and wake sequencer and its make rules |
| `tb/` | testbench of the sequencer and its reference model |
| `flow/` | OpenROAD flow configuration, constraints, timing and SPICE scripts of the sequencer |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `layout/` | Magic script of the read column and the script of its picture |
| `model/` | separation model of the read column, its command bench and its sweep; `results/sweep.csv` from `make model-sweep` |
| `scripts/` | sleep current by domain, corner crossings, results table, datasheet tables and plots, sequencer bench and flow |
| `tests/` | Python tests and the planted circuit, layout and logic faults |
| `doc/` | datasheet and its plots, design review, design notes and the picture of the column |
