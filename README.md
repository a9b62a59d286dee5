# wisrep

wisrep is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 (sky130A) for the packet and coefficient
buffers of a low-power radio SoC. A replica bitline times the sense enable and ends the wordline pulse, and a 3-bit
code on TRIM moves that timing one step at a time so that a production tester can trim each part. The whole macro
is simulated on transistors in ngspice 45 with the kit's nfet_01v8 and pfet_01v8.

```
 CLK CSB WEB ADDR[3:0] DIN[15:0]                               TRIM[2:0]
   |    |   |     |        |                                       |
 +-v----v---v-----v--------v-+                                     |
 |   22 input registers      |                                     |
 +---+---------+---------+---+                                     |
     |EN WR    |A, A_N   |D[15:0]                                  |
 +---v-----+ +-v-------+ |      +-------------------------------+ |
 | control | | row     | |      | replica column: 16 replica    | |
 | CKB     | | decoder |-+-WL-->| cells on RWL, trim units 1,   |<+
 | WLEN    | | 2 pre-  | |      | 2, 4 and a write bank on RBL, |
 | RWLEN   |>| decoders|-+-RWL->| RBL precharge and trip gate   |
 | SAE ... | +---------+ |      +---------------+---------------+
 +----^----+             |                      | TRIP
      +------------------+----------------------+
                         |
   +---------------------v-------------------------+
   | 16 columns: 16 bitcells, precharge, write      |
   | driver, sense amplifier, output latch          |
   +---------------------+-------------------------+
                         v
                     DOUT[15:0]
```

## Results

Figures from `signoff run signoff/wisrep.toml` in the CI run on a clean clone recorded below, on the schematic with
estimated wire loads. The drawn core is not built yet, so no figure here comes from an extracted layout.

| Row | Limit | Worst | Where | Other corners | Status |
|---|---|---|---|---|---|
| Pattern, bits read wrong, typical (`pattern_typical`) | 0 | 0 | tt | | met |
| Pattern, bits read wrong (`pattern`) | 0 | 128 | ss | 0 at tt, ff, sf, fs | not met |
| Read access, CLK to DOUT (`read_access`) | at most 5 ns | 5.13 ns | ss | 2.31 to 3.57 ns | not met |
| Differential at SAE, default code (`dv_default`) | 80 to 250 mV | 73.4 mV | ss | 94.5 to 249.3 mV | not met |
| Supply current, 50 MHz (`supply_current`) | at most 150 uA | 215 uA | tt | | not met |
| Read SNM (`read_snm`) | at least 150 mV | 402 mV | sf | up to 505 mV | met |
| Read SNM, worst of 50 mismatch samples, 1.62 V, 85 C (`read_snm_mismatch`) | at least 90 mV | 396 mV | tt | | met |
| Write trip (`write_trip`) | at least 0.35 V | 0.562 V | fs | up to 0.708 V | met |
| Sense amplifier offset sigma, 50 samples (`sa_offset`) | at most 12 mV | 7.33 mV | tt | | met |
| Differential after trim (`dv_trimmed`) | 40 to 180 mV | 184 mV, and a misread at ss | ff | 84.7 mV (fs) to 146 mV (sf) | not met |
| Replica differential at code 0 (`replica_dv_code0`, own) | at least 40 mV | 123 mV | tt | up to 164 mV | met |
| Far wordline at SAE, code 0 (`replica_far_wordline`, own) | at least 90 % | 92.4 % | ss | up to 95.1 % | met |
| Write pulse over far-cell flip time (`write_pulse`, own) | at least 2 | 2.08 | ff | up to 2.90 | met |

At tt the pattern reads in 2.89 ns, of which CLK to WL is 1.89 ns, WL to SAE 0.21 ns and SAE to DOUT 0.79 ns. The
kept trim code is 1 at every corner, because the search at 1.62 V and 25 C passes code 0 on every process. The
model, the self-test logic and its flow rows are not built yet and are not measured.

Rows not met, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Use

```
make sim-pattern     # the write and read pattern on the whole macro at tt
make test            # the pytest suite of the measurements and the trim procedure
```

Both install numpy, scipy and pytest from PyPI when they are missing. The flow needs ngspice 45, xschem, the sky130A
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` judges every configuration in
`signoff/`; only a last line of SIGNOFF PASS is signed off. `make signoff` runs it on each configuration, and
`.ci/run` builds everything from source, runs the tests, prints `signoff/pending` and then runs `make signoff`.

| target | what it does |
|---|---|
| `make netlist` | netlists every xschem leaf into `build/netlist/` |
| `make sim-pattern` | the pattern bench at tt through `signoff sim` |
| `make test` | pytest over `tests/` |
| `make signoff` | `signoff run` on each configuration |
| `make check-predecoder-swap` | the pattern at tt on a copy with two predecoder outputs exchanged, which must fail |

## Layout of the sources

| folder | contents |
|---|---|
| `xschem/` | leaf cells: bitcell, replica_cell, precharge, write_driver, sense_amp, dout_latch, dff, nand2, nand3, wl_driver, trim_load, control |
| `spice/` | column, row_decoder, replica_column and wisrep, with the estimated wire loads of the nets that each level owns |
| `benches/` | ngspice decks: pattern (generated), snm, write_trip, offset, replica, write_margin, column_cells |
| `wisrep_bench/` | the pattern's stimulus and measurement, and the trim procedure with its command bench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest cases, the planted faults and their own test inputs |
| `doc/` | the design review table, cell stability, and notes on design failures |

## CI time

One whole `.ci/run` on a clean clone of commit 6842c9f, with an empty HOME, took 3657 s on the 8 cores and
24 GB of this machine. The pytest suite took 12 s, and `signoff run` gave SIGNOFF OPEN after 3640 s of simulation,
with six runs at a time (`SIGNOFF_JOBS`, set by the memory of about 3 GB that each whole-macro run holds). The time
of each bench, from the first to the last file of its run folder, was:

| bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| pattern | 3004 s | 3007 s | 2989 s | 2961 s | 3016 s |
| trim (two macro runs each) | 691 s | 681 s | 684 s | 681 s | 678 s |
| replica (eight codes) | 480 s | 479 s | 478 s | 483 s | 487 s |
| write_margin | 121 s | 107 s | 106 s | 106 s | 104 s |
| snm | under 1 s | 1 s | 1 s | 1 s | 1 s |
| write_trip | 1 s | 1 s | 1 s | 1 s | 1 s |

The 50 mismatch samples of `snm` (1.62 V, 85 C) took 28 s in all, the 50 samples of `offset` at tt 248 s, and the
planted fault 2 s. The pattern bench sets the time of the whole run, because the five corners start together and
each simulates 1.66 us of the whole macro (about 3,600 transistors) in steps of at most 50 ps. CI therefore takes
about an hour, twice the 30 minutes aimed at.
