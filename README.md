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

The macro is at its first cut: every block is drawn at transistor level and
works at typical, and every row has been run at its corners. It fails at
the slow 1.0 V corners, where the row select is too slow for the 15 ns high
phase, and the read column is not drawn yet. `signoff/pending` lists every
row that is not met yet, with its reason.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| Checkerboard and inverse at 20 MHz, typical | 512 bits | 512 | tt | met |
| Checkerboard and inverse, every corner | 512 bits | 512 at tt, ff_hot, fs_hot; 304 at sf_cold; 264 at ss_cold | all | open |
| Read access, RWL rise to sense output | at most 12 ns | 2.91 ns | ss_cold | met on the schematic; specified on the extracted column |
| RBL separation at the latch edge, worst neighbours | at least 200 mV | 1199 mV | ff_hot | met on the schematic; specified on the extracted column |
| Wordline write margin, 40 mismatch samples | at least 100 mV | 308 mV (least of 40) | sf_cold | met |
| Sleep current, clock running | at most 2 uA | 1.10 uA | ff_hot | met |
| Bits kept through 1 us of sleep | 256 | 256 | ff_hot | met |
| Wake-up, release to valid Q of the second-cycle read | at most 100 ns | 64.3 ns ff_hot, 68.7 ns tt, 70.5 ns fs_hot; no valid read at ss_cold and sf_cold | all | open |
| Read energy of a 16-bit word | at most 2 pJ | 1.66 pJ (worst cycle; mean 1.27 pJ) | tt | met |
| Read current, sigma over mean of 40 samples | stretch, no limit | 0.046 (mean about 30 uA) | tt | recorded |
| Checkerboard at 0.9 V | stretch, 512 bits | 288 | tt, 0.9 V | missed |
| Read access, stretch | at most 8 ns | 2.91 ns | ss_cold | met on the schematic |

Own rows of the project, from the same run:

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Address map: distinct word in every address, written up and read down | 256 bits | 256 | tt |
| Output registers of the six column cases | 6 bits | 6 | every corner |
| Read issued with the sleep request | 16 bits | 16 | ff_hot |
| Cells kept when the header turns off | 256 bits | 256 | ff_hot |
| Drift of VDDP and the bitlines in settled sleep | at most 20 mV | 0.16 mV | ff_hot |
| Cells kept through a wake from sleep | 256 bits | 256 at every corner (no figure at ss_cold and sf_cold, where the run is voided by the failed read) | all |
| Wake from reset with SLEEP low: cells kept, first read | 256 bits, 16 bits | 256, 16 | every corner |
| Cancelled sleep: release to valid Q of the second-cycle read | at most 100 ns | 68.8 ns | tt |
| Reads of the energy testbench | 96 bits | 96 | tt |

Every figure above comes from one sign-off run of the whole configuration
(`signoff run signoff/awaro.toml`, 2026-12-23, 20 minutes with six runs at
a time), on the schematic: leaf cells as drawn in xschem, hand-written SPICE
levels with estimated wire loads, kit cells for the sequencer, and no
layout. The run ended SIGNOFF OPEN, and the planted circuit fault was
caught.

The tt run of `pattern` (3.3 us of the whole macro, about 4,300 MOSFETs)
took 588 s (9.8 minutes) on one thread in that run, by ngspice's own count,
and held about 3.2 GB. The other macro testbenches take one to five minutes,
except `sleep`, which needs its operating point and took 542 s.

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
every bench at every corner of `signoff/awaro.toml` and judges the rows of
the specification. Only a run whose last line says SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.
The other tools are ngspice 45, xschem, Yosys and Python 3 with pytest.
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
