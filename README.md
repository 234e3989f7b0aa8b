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
        | (transparent while PCLK   |<----| sleep/wake sequencer,    |--> READY
        |  low, closed at its rise) | PCLK| clock gate, header and   |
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
about 1.0 uA asleep. The read column is drawn in Magic, passes DRC and LVS,
and every bench that holds it simulates its extraction. What is not built
yet (the separation model, the sequencer's own testbench and flow, and the
datasheet) is listed in `signoff/pending`.

The table gives every row at every corner where it runs, from one sign-off
run of the whole configuration (`signoff run signoff/awaro.toml`,
2026-12-23, commit @COMMIT@, @MINUTES@ minutes with five runs at a time).
It was made by `scripts/results_table.py` from that run's `values.csv`.
Rows with a sample statistic give the statistic, and the write margin
gives the least of its 40 samples. In the Netlist column, signoff says
`schematic` when any cell of the bench has no layout. In every bench that
holds the read column (`column_read` and all whole-macro benches) the column
is its Magic extraction, and the other cells are the xschem schematics and
the hand-written SPICE levels with estimated wire loads.

@TABLE@

The read column alone (`signoff run signoff/read_column.toml`, 2026-12-23)
ended SIGNOFF PASS with no DRC errors, an LVS match and its extraction
(260.5 um²). Its own row, the RBL separation of a read 0 and a read 1
15 ns after RWL rise with opposite neighbours, gave 1078 mV at tt, 984 mV
at ss_cold and 1163 mV at ff_hot on the extracted column (limit 200 mV).
The planted layout slip (the RBL via at the foot of the column left out)
was caught by LVS, and the planted circuit slip of the main configuration
(M9's gate on RWL) by `read_separation`.

The tt run of `pattern` (3.3 us of the whole macro) took @PATTERN_S@ s on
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
make sim     # the pattern testbench at typical, through signoff sim
make test    # Python tests, signoff run on each configuration, then signoff/pending
```

`make` netlists the leaf cells from `xschem/` and synthesizes the sequencer
from `rtl/` to kit cells. The whole-macro testbenches in `benches/` are
written by `benches/macro_bench.py` (`make decks`); `column_read`,
`write_margin` and `cell_read` are written by hand.

The project needs `signoff`, the sign-off command of this machine, which runs
every bench at every corner of `signoff/awaro.toml` and `signoff/read_column.toml`
and judges the rows of the specification. Only a run whose last line says
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed
in `signoff/pending`. The other tools are ngspice 45, xschem, Yosys, Magic
(the column layout, `make layout`), Netgen, KLayout's Python module (the
picture of the column, `make layout-png`) and Python 3 with pytest.
`.ci/run` installs what it needs and runs `make test`. On a clean clone it
took 20 minutes on 8 cores (2026-12-23), with six simulations at a time,
which is what 23 GB of memory allows at about 3.2 GB a run.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (bitcell, precharge, sense, registers, latches, gates, header, clamp) |
| `spice/` | read column, array half, row decoder, control, periphery, data path, top |
| `rtl/` | sleep and wake sequencer and its synthesis script |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | Python tests and the planted circuit fault |
| `doc/` | design review and design notes |
