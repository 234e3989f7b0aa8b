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
specification and at 0.9 V, wakes from sleep within 76 ns through a stated
board supply, and draws 1.18 uA asleep, counting every input pin. The read
column is drawn in Magic, passes DRC and LVS, and every bench that holds it
simulates its extraction. The separation model's high level lies within
0.8 mV of the extracted column's at every corner. The sequencer passes its
Icarus testbench on the RTL and on the routed netlist, and the stock OpenROAD
flow routes it with no violation and positive slack at both Liberty corners.
One row is not met: the read energy on the worst address change is 2.14 pJ
at tt against the specification's 2 pJ, and it is listed in
`signoff/pending`. The datasheet is `doc/datasheet.md`.

The table gives every row at every corner where it runs, from one sign-off
run of the whole configuration, which ended SIGNOFF OPEN with
`read_energy` as its only open item (`signoff run signoff/awaro.toml`,
2026-12-23, commit 68ad34e, 35 minutes with five runs at a time). It was
made by `scripts/results_table.py` from that run's `values.csv`. Rows with a
sample statistic give the statistic. `write_margin` gives the least of its
40 samples, and `write_margin_macro` the mean less 3 sigma. In the Netlist
column, signoff says `schematic` when any cell of the bench has no layout,
and `configured` for the sequencer's bench and flow, which run no
transistors. In every bench that holds the read column (`column_read`,
`model`, `write_margin_macro` and all whole-macro benches) the column is its
Magic extraction, and the other cells are the xschem schematics and the
hand-written SPICE levels with estimated wire loads. The model's rows compare
the model, fitted to schematic cell runs, with the extracted column.

| Row | Limit | Unit | tt | ss_cold | ff_hot | fs_hot | sf_cold | Netlist |
|---|---|---|---|---|---|---|---|---|
| `pattern_typical` | at least 512 | bits | 512 |  |  |  |  | schematic |
| `pattern_corners` | at least 512 | bits | 512 | 512 | 512 | 512 | 512 | schematic |
| `read_access` | at most 12 | ns |  | 3.43 |  |  |  | schematic |
| `read_separation` | at least 200 | mV |  |  | 1229 |  |  | schematic |
| `write_margin` | at least 100 | mV | fs_hot temp=0: 207 |  |  |  |  | schematic |
| `sleep_current` | at most 2 | uA |  |  | 1.18 |  |  | schematic |
| `sleep_retention` | at least 256 | bits |  |  | 256 |  |  | schematic |
| `wake_up` | at most 100 | ns | 63.6 | 70.3 | 61.9 | 65.5 | 75.4 | schematic |
| `read_energy` | at most 2 | pJ | 2.14 |  |  |  |  | schematic |
| `model_agreement` | at most 15 | % | 0.0493 | 0.0419 | 0.0357 | 0.0268 | 0.0773 | schematic |
| `sequencer_bench` | at most 0 |  | 0 |  |  |  |  | configured |
| `sequencer_reset` | at most 0 |  | 0 |  |  |  |  | configured |
| `sequencer_route` | at most 0 |  | 0 |  |  |  |  | configured |
| `sequencer_setup_slow` | at least 0 | ns | 1.65 |  |  |  |  | configured |
| `sequencer_hold_slow` | at least 0 | ns | 2.34 |  |  |  |  | configured |
| `sequencer_setup_fast` | at least 0 | ns | 4.48 |  |  |  |  | configured |
| `sequencer_hold_fast` | at least 0 | ns | 0.117 |  |  |  |  | configured |
| `read_access_stretch` | at most 8 (stretch) | ns |  | 3.43 |  |  |  | schematic |
| `pattern_low_supply` | at least 512 (stretch) | bits | tt vdd=0.9: 512 |  |  |  |  | schematic |
| `read_current_spread` | sigma/mean of 40 samples (stretch) |  | 0.0464 |  |  |  |  | schematic |
| `address_map` | at least 256 | bits | 256 |  |  |  |  | schematic |
| `column_register` | at least 16 | bits | 16 | 16 | 16 | 16 | 16 | schematic |
| `timing_sample_delay` | at least 14, at most 16 | ns | 15.1 | 15.5 | 15 | 15.2 | 15.2 | schematic |
| `pattern_sample_delay` | at least 14, at most 16 | ns | 15.1 | 15.5 | 15 | 15.2 | 15.2 | schematic |
| `column_sample_delay` | at least 14, at most 16 | ns | 15.1 | 15.3 | 15 | 15.2 | 15.1 | schematic |
| `timing_clk_to_rwl` | at most 6 | ns | 1.91 | 5.33 | 1.09 | 2.94 | 4.67 | schematic |
| `timing_input_hold` | at least 1 | ns | 3.81 | 2.23 | 4.25 | 3.39 | 2.45 | schematic |
| `timing_write_release` | at least 0.5 | ns | 2.59 | 8.07 | 1.31 | 3.41 | 9.1 | schematic |
| `timing_latch_reopen` | at least 0.5 | ns | 1.7 | 5.33 | 0.813 | 2.14 | 5.54 | schematic |
| `timing_rwlb_overlap` | at most 20 | mV | 0 | 0 | 0 | 0 | 0 | schematic |
| `timing_precharge_overlap` | at most 20 | mV | 0 | 0 | 0 | 0 | 0 | schematic |
| `timing_sample_overlap` | at most 20 | mV | 0 | 0 | 0 | 0 | 0 | schematic |
| `timing_clamped_wordlines` | at most 100 | mV | 21.2 | 12 | 25 | 29.1 | 8.02 | schematic |
| `sleep_request_read` | at least 16 | bits |  |  | 16 |  |  | schematic |
| `sleep_entry` | at least 256 | bits |  |  | 256 |  |  | schematic |
| `sleep_settled` | at most 20 | mV |  |  | 2.51 |  |  | schematic |
| `sleep_pin_current` | at most 20 | nA |  |  | 5.96 |  |  | schematic |
| `sleep_current_clock_low` | at most 2 | uA |  |  | 0.17 |  |  | schematic |
| `sleep_current_clock_high` | at most 2 | uA |  |  | 0.202 |  |  | schematic |
| `wake_cells` | at least 256 | bits | 256 | 256 | 256 | 256 | 256 | schematic |
| `wake_reset_cells` | at least 256 | bits | 256 | 256 | 256 | 256 | 256 | schematic |
| `wake_reset_read` | at least 16 | bits | 16 | 16 | 16 | 16 | 16 | schematic |
| `wake_cancel` | at most 100 | ns | 63.5 |  |  |  |  | schematic |
| `wake_supply_dip` | at most 50 | mV | 9.26 | 0.958 | 17.1 | 6.42 | 1.32 | schematic |
| `wake_vddp_settled` | at least 95 | % | 100 | 99 | 100 | 100 | 99.9 | schematic |
| `wake_reset_supply_dip` | at most 50 | mV | 10.3 | 0.769 | 16.3 | 7.05 | 1.03 | schematic |
| `wake_reset_vddp_settled` | at least 95 | % | 100 | 100 | 100 | 100 | 100 | schematic |
| `energy_reads` | at least 96 | bits | 96 |  |  |  |  | schematic |
| `model_separation` | at least 200 | mV |  |  | 1163 |  |  | schematic |
| `write_margin_macro` | at least 100, 3sigma of 40 samples | mV | fs_hot temp=0: 137 |  |  |  |  | schematic |
| `rbl_leakage_spread` | sigma/mean of 40 samples (stretch) |  | 0.231 |  | 0.499 |  |  | schematic |
| `sense_trip_spread` | sigma of 40 samples (stretch) | mV | 16.5 |  |  |  |  | schematic |
| `header_drop_pattern` | at most 50 | mV | 15.3 | 21.4 | 32.1 | 11.8 | 18.6 | schematic |
| `header_drop_energy` | at most 50 | mV | 7.32 | 9.8 | 16.8 | 6.08 | 10.5 | schematic |
| `model_high_level` | at most 5 | mV | 0.531 | 0.413 | 0.411 | 0.26 | 0.756 | schematic |

Against the previous release, these figures moved and why:

- `write_margin` now runs at fs, 1.0 V, 0 C, the worst corner for writing
  in the kit's models, and gives 207 mV (146 mV before) because the pass
  gates are 1.00 um wide. The macro-level margin (`write_margin_macro`, with
  WWL and the write drivers on a VDDP 50 mV low and the drawn bitlines) is
  137 mV for the mean less 3 sigma.
- `sleep_current` counts every input pin as well as VDD, and rose from
  0.79 to 1.18 uA with the wire estimates and the larger clock drivers. The
  split by domain (`make sleep-breakdown`) was not run on this netlist. With
  the input inverters in front of every latch, VDDP stays within 4 mV of
  ground in sleep and the pins draw 6 nA.
- `read_energy` rose from 1.90 to 2.14 pJ because the testbench now reads
  across the worst address change and every periphery net carries its wire
  estimate. `timing_clk_to_rwl` rose from 4.90 to 5.33 ns at ss_cold for the
  same wires.
- `model_agreement` fell from 2.7 to 4.7 % to under 0.08 %, because the
  model now takes the read row's charge, the precharge release and the drawn
  coupling from block runs.
- The wake benches take VDD through 1 Ohm and 1 nH with 100 pF at the pin.
  The header's inrush peaks at 6.99 mA from the source and dips VDD by
  17.1 mV at ff_hot.

The read column alone (`signoff run signoff/read_column.toml`, 2026-12-23,
commit 68ad34e) ended SIGNOFF PASS with no DRC errors, an LVS match and its
extraction (260.5 um²), after it was redrawn for the wider pass gates. The
planted layout slip (the RBL via at the foot of the column left out) was
caught by LVS. The main configuration's three planted faults were caught
too: M9's gate on RWL by `read_separation`, M8's gate on QB in the
bitcell's schematic by the model's own row `model_separation`, and HDR_N
without its SLEEP term by the sequencer's testbench.

The tt run of `pattern` (3.3 us of the whole macro) took 786 s on one
thread in that run, by ngspice's own count.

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
make energy-breakdown # read energy by supply domain and by part of every block at tt
make sequencer-margin # latest SLEEP edge that still steps at its own fall, routed sequencer alone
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
`.ci/run` installs what it needs and runs `make test`, with six
simulations at a time, which is what 23 GB of memory allows at about 3.2 GB
a run. Most of its time is the sign-off run of `signoff/awaro.toml`, which
took 35 minutes with five runs at a time at commit 68ad34e.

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
| `scripts/` | sleep current by domain, read energy by part, corner crossings, results table, datasheet tables and plots, sequencer bench, flow and SLEEP margin |
| `tests/` | Python tests and the planted circuit, layout and logic faults |
| `doc/` | datasheet and its plots, design review, design notes and the picture of the column |
