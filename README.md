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

Figures from `signoff run signoff/wisrep.toml` in a clean clone (the CI run recorded below), on the schematic with
estimated wire loads. The drawn core is not built yet, so no figure here comes from an extracted layout.

RESULTS_TABLE

Rows not met, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Use

```
make sim-pattern     # the write and read pattern on the whole macro at tt
make test            # the pytest suite of the bench software
```

Both install numpy, scipy and pytest from PyPI when they are missing. The flow needs ngspice 45, xschem, the sky130A
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` judges every configuration in
`signoff/`; only a last line of SIGNOFF PASS is signed off. `make signoff` runs it on each configuration, and
`.ci/run` builds everything from source, runs the tests and then `make signoff`.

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

CI_TIME
