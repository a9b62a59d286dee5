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

Figures from `signoff run signoff/wisrep.toml` in the CI run on a clean clone of commit c766424 (`env HOME= bash
.ci/run`), all on the schematic with estimated wire loads. Two changes came after that run. The write bank's
switch, keeper and their drivers were widened to mend `write_pulse`, which the run missed at sf (1.93), and that
change was checked with the `write_margin` bench alone. Then the macro configuration took the drawn core from its
extraction, with the trim units and the RWL advance resized for it, and no whole CI run has been made since. The
benches that were run on that state are listed under "With the extracted core" below.

| Row | Limit | Worst | Where | Other corners | Status |
|---|---|---|---|---|---|
| Pattern, bits read wrong, typical (`pattern_typical`) | 0 | 0 | tt | | met |
| Pattern, bits read wrong (`pattern`) | 0 | 0 | all five | | met |
| Read access, CLK to DOUT (`read_access`) | at most 5 ns | 3.76 ns | ss | 2.09 to 3.22 ns | met |
| Read access, stretch (`read_access_stretch`) | at most 3.5 ns | 3.76 ns | ss | | missed, stretch |
| Differential at SAE, default code (`dv_default`) | 80 to 250 mV | 88.2 mV | fs | 93.9 to 131.0 mV | met |
| Supply current, 50 MHz (`supply_current`) | at most 150 uA | 210 uA | tt | | not met; 206 uA after the second change, `pattern` at tt alone |
| Read SNM (`read_snm`) | at least 150 mV | 402 mV | sf | up to 505 mV | met |
| Read SNM, worst of 50 mismatch samples, 1.62 V, 85 C (`read_snm_mismatch`) | at least 90 mV | 396 mV | tt | | met |
| Write trip (`write_trip`) | at least 0.35 V | 0.562 V | fs | up to 0.708 V | met |
| Sense amplifier offset sigma, 50 samples (`sa_offset`) | at most 12 mV | 7.16 mV | tt | | met on the schematic |
| Differential after trim (`dv_trimmed`) | 40 to 180 mV | 64.6 mV | sf | up to 81.4 mV | met |
| Replica differential at code 0 (`replica_dv_code0`, own) | at least 40 mV | 53.0 mV | tt | up to 95.6 mV | met |
| Far wordline at SAE, code 0 (`replica_far_wordline`, own) | at least 90 % | 88.6 % | ff | up to 95.1 % | not met |
| Write pulse over far-cell flip time (`write_pulse`, own) | at least 2 | 1.93 | sf | up to 3.11 | not met in that run; 2.23 (ff) to 3.08 (ss) after the change, `write_margin` alone |
| Wordline during the supply ramp (`ramp_wordline`, own) | at most 100 mV | 93.4 mV | ss | from 73.4 mV | met |

At ss the read takes 3.76 ns, of which CLK to WL is 2.68 ns, WL to SAE 0.26 ns and SAE to DOUT 0.83 ns. The
differentials of reads after a write and after a read are within 8 mV of each other at every corner. The model,
the self-test logic and its flow rows are not built yet and are not measured. Rows not met, and parts not built
yet, are listed in `signoff/pending` with their reasons.

The drawn core, from `signoff run` on `signoff/sense_amp.toml` and `signoff/replica_column.toml` in the same CI run
on the extracted layout, passes DRC and LVS. The sense amplifier is 378.9 um2 and resolves a 20 mV step the right
way at every corner (`resolve_20mv`). The replica column was then 6864 um2 and RWL to TRIP at code 4 was
0.39 to 0.59 ns (`discharge_code4`, at most 1.0 ns). The planted layout fault (a trim unit's MIM plate left open)
is caught by LVS. The macro has no feedback amplifier and no self-biased block, so no stability or start-up rows
apply.

### With the extracted core

`signoff/wisrep.toml` simulates the replica column and the sense amplifier from the netlists that `signoff extract`
writes from the drawn core, and every other block from its schematic. The replica bitline carries 47 fF of wiring
and the replica wordline 77 fF, against the estimates of 10 and 8 fF that were removed, so the trim unit MIM is
1.6 um and the long-channel pair of the RWL advance drives a 3.4 um MIM (`doc/failures/extracted_replica_bitline.rst`,
`doc/sense_timing.rst`). The figures below come from single benches on commit b04de8c, each run with `signoff sim
signoff/wisrep.toml BENCH --corner CORNER --out build/NAME`, and the two configurations of the core run whole with
`signoff run`. The commits after b04de8c change documents, comments and make targets only.

| Bench | Corner | Figures | Status |
|---|---|---|---|
| pattern | tt | 0 bits wrong, access 3.13 ns (CLK to WL 2.16 ns, WL to SAE 0.22 ns, SAE to DOUT 0.74 ns), dv at SAE 111 to 139 mV, supply current 264 uA, wordline in the ramp 85.2 mV | met, except supply current |
| pattern | ss | 0 bits wrong, access 4.57 ns (CLK to WL 3.18 ns, WL to SAE 0.27 ns, SAE to DOUT 1.12 ns), dv at SAE 91 to 112 mV, supply current 220 uA, wordline in the ramp 96.8 mV | met, except the stretch access and supply current |
| pattern | ff | 0 bits wrong, access 2.47 ns (CLK to WL 1.68 ns, WL to SAE 0.22 ns, SAE to DOUT 0.57 ns), dv at SAE 139 to 173 mV, supply current 333 uA, wordline in the ramp 77.3 mV | met |
| replica | tt | dv at code 4 108 to 128 mV, at code 0 66 to 79 mV, far WL at SAE 92.9 % | met |
| replica | ss | dv at code 4 130 to 149 mV, at code 0 91 to 108 mV, far WL at SAE 95.5 % | met |
| replica | ff | dv at code 4 144 to 167 mV, at code 0 96 to 112 mV, far WL at SAE 95.1 % | met |
| replica | sf | dv at code 4 115 to 147 mV, at code 0 74 to 103 mV, far WL at SAE 94.8 % | met |
| replica | fs | dv at code 4 121 to 143 mV, at code 0 83 to 98 mV, far WL at SAE 96.6 % | met |
| offset, 50 samples | tt | offset sigma 7.61 mV | met |
| write_margin | all five | write pulse 2.26 (ff) to 3.07 (ss) times the flip time | met |
| `signoff run signoff/replica_column.toml` | all five | RWL to TRIP at code 4 0.338 (ff) to 0.521 ns (ss), 6769 um2, DRC and LVS clean, layout fault caught | SIGNOFF PASS |
| `signoff run signoff/sense_amp.toml` | all five | 20 mV resolved to 99.96 % at the worst corner, 378.9 um2, DRC and LVS clean | SIGNOFF PASS |

The loaded pair lengthens CLK to WL, so read access at ss went from 3.76 to 4.57 ns against the limit of 5.0 ns.
The pattern at sf and fs, the trim bench (`dv_trimmed`) and the crossings have not
been run with the extracted core. A run of the bitcell fault alone (`signoff run signoff/wisrep.toml --only faults`)
failed read_snm on the faulty copy as it must (74.4 mV at ss), and was stopped before its clean run of the copy
finished. The supply current at tt rose from 210 to 264 uA with it, which has not
been broken down by block.

## Use

```
make sim-pattern     # the write and read pattern on the whole macro at tt
make test            # the pytest suite of the measurements and the trim procedure
```

Both install numpy, scipy and pytest from PyPI when they are missing. The flow needs ngspice 45, xschem, Magic, Netgen, the sky130A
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
| `make layout-core` | draws the core in Magic, extracts it and simulates it in place at tt |
| `make step-check` | the first 40 pattern cycles at trtol=1 and 1 ns steps against a 20 ps reference (`STEP_CORNER`) |
| `make trim-threshold` | the trim bench on copies with the latch threshold of bit 15 shifted (`TRIM_CASES`) |
| `make supply-breakdown` | the supply charge of each block over writes and reads, and its idle current, at tt |
| `make replica-codes` | the replica bench at all eight codes at `REPLICA_CORNER`, on a copy (CI runs codes 0 and 4) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`tools/crossings.toml`) |
| `make mismatch-replica` | the replica bench at code 4 in 20 fixed-seed mismatch samples at tt (`tools/mismatch_replica.toml`) |

## Layout of the sources

| folder | contents |
|---|---|
| `xschem/` | leaf cells: bitcell, replica_cell, precharge, replica_precharge, write_driver, sense_amp, dout_latch, dff, nand2, nand3, wl_driver, trim_load, write_bank, control |
| `spice/` | column, row_decoder, replica_column and wisrep, with the estimated wire loads of the nets that each level owns |
| `benches/` | ngspice decks: pattern (generated), snm, write_trip, offset, replica, write_margin, column_cells, and sense_resolve and replica_discharge for the drawn core |
| `layout/` | the Magic Tcl script that draws the core |
| `wisrep_bench/` | the pattern's stimulus and measurement, the trim procedure with its command bench, the step-control comparison, the supply breakdown and the spread of the replica mismatch run |
| `signoff/` | the macro's configuration with the locked limits, the two configurations of the drawn core, and the pending list |
| `tests/` | pytest cases, the planted faults and their own test inputs |
| `doc/` | the design review table, cell stability, sense timing, the trim procedure, step control, crossings, supply current, notes on design failures and a picture of the core |

## CI time

One whole `.ci/run` on a clean clone of commit c766424, with an empty HOME, took 2634 s on the 8 cores and 24 GB of
this machine, while two other simulations ran beside it. The whole run used 13,850 s of CPU time (user and system
time of `.ci/run` and everything it started), nearly all of it in ngspice, against the 8,000 s that must not be
exceeded and the 7,000 s aimed at, so CI does not fit a 2-core machine yet (`ci_budget` in `signoff/pending`).
`signoff run` ran six jobs at a time (`SIGNOFF_JOBS`, from the cores and from the memory at 3.8 GB a macro run).
The commits after c766424 (the wider write bank keeper and switch, documents, and two refactors of the bench
scripts that leave the decks as they were) have not been through a whole CI run. The time of each bench, from the
first to the last file of its run folder, was:

| bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| pattern (66 cycles) | 1636 s | 1652 s | 1649 s | 1639 s | 1642 s |
| trim (one session) | 424 s | 464 s | 451 s | 379 s | 398 s |
| replica (eight codes) | 599 s | 593 s | 596 s | 579 s | 581 s |
| write_margin | 46 s | 37 s | 32 s | 40 s | 45 s |
| snm | 1 s | 1 s | under 1 s | 1 s | under 1 s |
| write_trip | 1 s | 1 s | 1 s | under 1 s | under 1 s |

The 50 samples of `offset` at tt took 229 s in all. The sum of the benches above is about 13,700 s, of which the
pattern is 8,200 s. Each pattern run simulates 1.38 us of the whole macro in steps of at most 50 ps. The longer
step that would shorten it was compared at ss and moved CLK to DOUT by up to 20 ps (`doc/step_control.rst`).
