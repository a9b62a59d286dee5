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

Figures from signoff runs on commit 58fb8ca in a separate work tree, whose circuit differs from that of the whole CI
run on commit e476dd1 only in the RWL advance of `control`, now four short-channel stages with gate loads in place of
a long-channel pair with MIM loads. `signoff run signoff/wisrep.toml` gave the rows of the snm, write_trip, offset,
replica, write_margin, trim, bist and flow benches. The pattern (at tt, ss and ff, and at fs) and the model bench
were run again with `signoff sim` on the same tree, because the kernel's out-of-memory killer stopped four pattern
runs while other simulations shared the machine and the model's first run found no scipy. The replica column and
the sense amplifier are simulated from the netlists that `signoff extract` writes from the drawn core, and every
other block from its schematic with estimated wire loads. signoff labels each macro row "on the schematic", because
most of the macro is schematic. The whole CI run on a clean clone of commit 6cf549e (CI time, below) gave the same
figures.

| Row | Limit | Worst | Where | Other corners | Status |
|---|---|---|---|---|---|
| Pattern, bits read wrong, typical (`pattern_typical`) | 0 | 0 | tt | | met |
| Pattern, bits read wrong (`pattern`) | 0 | 0 | all five | | met |
| Read access, CLK to DOUT (`read_access`) | at most 5 ns | 4.56 ns | ss | 2.42 to 3.83 ns | met |
| Read access, stretch (`read_access_stretch`) | at most 3.5 ns | 4.56 ns | ss | | missed, stretch |
| Differential at SAE, default code (`dv_default`) | 80 to 250 mV | 106.1 mV | fs | 134.6 to 187.3 mV | met |
| Supply current, 50 MHz (`supply_current`) | at most 150 uA | 233.7 uA | tt | | not met |
| Read SNM (`read_snm`) | at least 150 mV | 402 mV | sf | up to 505 mV | met |
| Read SNM, worst of 50 mismatch samples, 1.62 V, 85 C (`read_snm_mismatch`) | at least 90 mV | 396 mV | tt | | met |
| Write trip (`write_trip`) | at least 0.35 V | 0.562 V | fs | up to 0.708 V | met |
| Sense amplifier offset sigma, 50 samples, extracted (`sa_offset`) | at most 12 mV | 6.86 mV | tt | | met |
| Differential after trim (`dv_trimmed`) | 40 to 180 mV | 76.5 mV | fs | up to 149.2 mV | met |
| Replica differential at code 0 (`replica_dv_code0`, own) | at least 40 mV | 66.0 mV | fs | up to 137.6 mV | met |
| Far wordline at SAE, code 0 (`replica_far_wordline`, own) | at least 90 % | 94.2 % | ff | up to 97.8 % | met |
| Write pulse over far-cell flip time (`write_pulse`, own) | at least 2 | 2.25 | ff | up to 3.03 | met |
| Wordline during the supply ramp (`ramp_wordline`, own) | at most 100 mV | 98.1 mV | ss | from 71.7 mV | met |

In the same runs the self-test bench and reset test ended with 0 failed checks and 0 unknown outputs, the flow
routed it with 0 violations and slacks of at least 0.127 ns, and the model read 6.11 to 8.23 mV away from the replica
circuit at the five corners against 20 mV (`model_agreement`, doc/model.rst). The trim search, which runs on the
replica testbench's circuit, kept code 1 at every corner. The datasheet is doc/datasheet.rst. At the supply and
temperature ends of tt, ss and ff and at the MIM crossings, which CI does not run, every row of the crossings
configuration holds (`make crossings` on commit 58fb8ca, `doc/crossings.rst`).

The drawn core, which did not change, from `signoff run` on `signoff/sense_amp.toml` and `signoff/replica_column.toml` in the whole CI run on commit 6cf549e,
passes DRC and LVS and its own rows (`resolve_20mv` and `discharge_code4`) on the extracted layout, and the planted
layout fault (a trim unit's MIM plate left open) is caught by LVS. Its replica cell is still six guard-ringed devices
(116 um2). A compact cell of 14.2 um2 has been drawn with the sense amplifier two cell pitches wide, but it is not in
the design until the whole macro has been run with it (`compact_core` in `signoff/pending`). The macro has no
feedback amplifier and no self-biased block, so no stability or start-up rows apply.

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
| `make step-check` | the first 40 pattern cycles at each trial step setting against a 20 ps reference, side by side (`STEP_CORNER`) |
| `make trim-threshold` | the trim bench on copies with the latch threshold of bit 15 shifted (`TRIM_CASES`) |
| `make supply-breakdown` | the supply charge of each block over writes and reads, and its idle current, at tt |
| `make replica-codes` | the replica bench at all eight codes at `REPLICA_CORNER`, on a copy (CI runs codes 0 and 4) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`tools/crossings.toml`) |
| `make mismatch-replica` | the replica bench at code 4 in 20 fixed-seed mismatch samples at tt (`tools/mismatch_replica.toml`) |
| `make bist` | the self-test's Icarus testbench, which must end with no failed check and no unknown output |
| `make bist-synth` | the self-test through Yosys synthesis, which must infer no latch and warn of nothing |
| `make flow` | the self-test through the stock OpenROAD flow into `build/flow`, timed at the slow and fast Liberty corners |
| `make register-timing` | setup and hold of the input registers at the five corners (`tools/datasheet.toml`) |
| `python3 tools/plots.py` | the datasheet's plots from named run folders (`--pattern`, `--model`), with matplotlib, which CI does not install |

## Layout of the sources

| folder | contents |
|---|---|
| `xschem/` | the leaf cells bitcell, replica_cell, precharge, replica_precharge, write_driver, sense_amp, dout_latch, dff, nand2, nand3, wl_driver, trim_load, write_bank, control |
| `spice/` | column, row_decoder, replica_column and wisrep, with the estimated wire loads of the nets that each level owns |
| `benches/` | ngspice decks (pattern, which is generated, snm, write_trip, offset, replica, write_margin, column_cells and register_timing, and sense_resolve and replica_discharge for the drawn core), `replica_circuit.spice`, the circuit that the replica and trim benches share, and in `bist/` the self-test's testbench and behavioural memory |
| `layout/` | the Magic Tcl script that draws the core |
| `rtl/` | `wisrep_bist`, the March C- self-test with the trim register |
| `model/` | the model of offset and noise and its command bench (`python3 -m model.bench`) |
| `flow/` | the stock flow's configuration, the self-test's SDC, the step after clock tree synthesis and the timing script |
| `wisrep_bench/` | the pattern's stimulus and measurement, the trim procedure with its command bench, the step-control comparison, the supply breakdown and the spread of the replica mismatch run |
| `signoff/` | the macro's configuration with the locked limits, the two configurations of the drawn core, and the pending list |
| `tests/` | pytest cases, the planted faults and their own test inputs |
| `doc/` | the design review table, cell stability, sense timing, the trim procedure, step control, crossings, supply current, notes on design failures and a picture of the core |

## CI time

The last whole `.ci/run`, on a clean clone of commit 6cf549e in /tmp/clean with an empty HOME (`env -i PATH=... HOME=
CI=true /usr/bin/time -v bash .ci/run`), alone on the 8 cores and 24 GB of this machine, passed: exit status 0, 400
tests, `wisrep` SIGNOFF OPEN with its one failed row (`supply_current`) in `signoff/pending`, both drawn-core
configurations SIGNOFF PASS, and lock not applicable there because no shared/ lies beside /tmp/clean. Its figures
are those of the Results above, to the last digit. It took 3,012 s and used 13,970 s of CPU time (user and system
time of `.ci/run` and everything that it started, from `/usr/bin/time`), against the 8,000 s and 30 minutes that
must not be exceeded (`ci_budget` in `signoff/pending`). The whole CI of commit 3ca9126, alone on the same kind of
machine, took 10,664 s of CPU time. Each pattern run held about 32,400 time points (31,300 to 31,500 before) but
took 1,572 to 1,844 s against 1,217 to 1,401 s, and why its device evaluation took longer was not traced. signoff
reported 2,054 s for the rows and 909 s for the faults, most of it the planted model fault, which reruns the whole
model bench at the five corners. The time of each bench in that run, from the first to the last file of each run
folder, was:

| bench | tt | ss | ff | sf | fs | sum |
|---|---|---|---|---|---|---|
| pattern (66 cycles) | 1742 s | 1844 s | 1572 s | 1629 s | 1761 s | 8,548 s |
| model (block fits and the replica circuit transient, two sessions) | 208 s | 246 s | 230 s | 244 s | 226 s | 1,154 s |
| trim (one session on the replica circuit) | 229 s | 227 s | 205 s | 196 s | 209 s | 1,066 s |
| replica (codes 0 and 4) | 151 s | 163 s | 131 s | 143 s | 157 s | 745 s |
| write_margin | 43 s | 48 s | 42 s | 51 s | 48 s | 233 s |
| offset, 50 samples at tt | 213 s | | | | | 213 s |
| flow (no corners, two cores) | 133 s | | | | | 133 s |
| snm (55 runs), write_trip, bist | 28 s | | | | | 28 s |
| sum of the benches | | | | | | 12,120 s |

Each pattern run simulates 1.38 us of the whole macro at trtol=0.5, a largest step of 1 ns and device bypass, which
agreed with a 20 ps reference at ss within 1.3 mV and 3.7 ps on commit c0dc816 (`doc/step_control.rst`).
