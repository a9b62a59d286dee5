Self-test
=========

``wisrep_bist`` (``rtl/wisrep_bist.sv``) is synthesisable SystemVerilog for sky130_fd_sc_hd and is placed beside the
macro. In test mode it takes the macro pins CSB, WEB, ADDR and DIN, runs March C- over the 16 words and compares
every word read with the expected all-zero or all-one word. It also holds the trim register that drives TRIM.
Outside test mode the functional inputs pass straight through to the macro and the self-test is idle.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the macro's CLK, every register takes its input at the rising edge
   * - rst_n
     - in
     - power-up reset, active low, asserted asynchronously and released two rising edges of clk later
   * - test_mode
     - in
     - hands the macro pins to the self-test and the trim register to the tester
   * - start
     - in
     - in test mode, clears done and fail and begins a run at the next rising edge
   * - done
     - out
     - the last run has ended, held until the next start
   * - fail
     - out
     - a word was read wrong since the last start, held until the next start
   * - trim_in[2:0], trim_load
     - in
     - tester code, taken at a rising edge with trim_load high in test mode
   * - soc_trim[2:0], soc_trim_load
     - in
     - SoC code, taken at a rising edge with soc_trim_load high outside test mode
   * - trim[2:0]
     - out
     - to TRIM, 4 after reset
   * - csb_i, web_i, addr_i[3:0], din_i[15:0]
     - in
     - functional inputs, passed to the macro outside test mode
   * - csb, web, addr[3:0], din[15:0]
     - out
     - to CSB, WEB, ADDR and DIN
   * - dout[15:0]
     - in
     - from DOUT

Every input is taken as synchronous to clk except rst_n. The pin multiplexer is combinational, so the macro
registers the self-test's operation at the rising edge after the one that set it up.

March sequence
--------------

A run makes one operation a cycle, 160 in all, with CSB low in each. Up is address 0 to 15 and down is 15 to 0.

.. list-table:: March C- elements
   :header-rows: 1

   * - Element
     - Order
     - Operations on each word
   * - 0
     - up
     - write 0
   * - 1
     - up
     - read 0, write 1
   * - 2
     - up
     - read 1, write 0
   * - 3
     - down
     - read 0, write 1
   * - 4
     - down
     - read 1, write 0
   * - 5
     - up
     - read 0

The macro presents DOUT within its access time and holds it through writes, so a read is compared at the rising edge
one cycle after the macro takes it. fail is set on the first wrong word and stays set. After the last read the
self-test deselects the macro for one cycle, compares that read and raises done at the 161st rising edge after the
one that took start. A start during a run begins a new run. Leaving test mode ends a run without done, and the macro
then sees the functional inputs at once.

Trim procedure
--------------

The tester holds test_mode high and, for each code from 0 upward, loads the code through trim_in and trim_load,
pulses start and waits for done. The first code at which fail stays low, plus one guard step, is kept. A part whose
first pass is above code 6, or that passes at no code, is rejected. start alone clears done and fail, and loading a
code changes nothing else, so rst_n is never needed between codes and the code under test is the one on TRIM.

Reload after reset
------------------

rst_n returns the trim register to the default code 4. The SoC must then load the kept code through soc_trim and
soc_trim_load outside test mode, at the third rising edge of clk after rst_n rises or later. A load at the first or
second edge is lost, because the synchronised reset still holds the trim register then. soc_trim_load is ignored in
test mode and trim_load outside it, so neither side can overwrite the other's code.

Testbench
---------

``benches/bist/wisrep_bist_tb.sv`` runs the self-test in Icarus Verilog against ``benches/bist/memory_model.sv``, a
behavioural 16 by 16 memory that registers its inputs at the rising edge, drives DOUT unknown 1 ns after the edge of
a read and with the word 4 ns after it, and holds DOUT through writes and deselected cycles. Below a set code on
TRIM the model reads bit 15 of word 15 inverted. ``tools/bist_bench.sh`` compiles and runs the testbench and is the
command bench ``bist``. It exits non-zero when iverilog or vvp is missing, compilation fails, vvp fails, or either
figure is not printed exactly once. The testbench stops with an error after 12,000 cycles (all of its runs together
take about 7,900), so a hung run prints no figures. ``failures`` counts the failed checks and ``unknown_outputs``
the output bits that are unknown or floating at four points: during reset with test_mode low and high, and after
reset in test mode and out of it. Every input but dout is known during reset, and dout is unknown because the macro
has not been read since power-up.

Every run checks that start clears done and fail, that TRIM holds the loaded code, that the macro takes exactly the
160 operations of the table above in order, that done rises at the 161st edge, and that done and fail hold after the
run. The testbench also checks the
pass-through of every functional input, the SoC load and reload, the reset value of the trim register, and a run
ended by leaving test mode.

Each fault case starts from a memory that holds 0 in every word, which is what a passing run leaves. The first six
faults are each caught by one comparison alone, and the write disturb also needs element 0, because that is the only
write of 0 to a cell that holds 0. The idempotent coupling faults force the victim when the aggressor bit, in the
same bit position, changes to the given value.

.. list-table:: Fault cases
   :header-rows: 1

   * - Fault
     - Cell
     - Caught by
   * - write of 0 flips a cell holding 0
     - word 7, bit 3
     - element 0 and the read in element 1
   * - aggressor rising sets the victim to 1
     - word 2 onto word 11, bit 15
     - read in element 1
   * - aggressor falling clears the victim
     - word 0 onto word 15, bit 8
     - read in element 2
   * - aggressor rising sets the victim to 1
     - word 13 onto word 4, bit 0
     - read in element 3
   * - aggressor falling clears the victim
     - word 15 onto word 14, bit 6
     - read in element 4
   * - aggressor falling sets the victim to 1
     - word 5 onto word 9, bit 12
     - read in element 5
   * - stuck at 0
     - word 15, bit 15
     - reads in elements 2 and 4
   * - stuck at 1
     - word 0, bit 1
     - reads in elements 1, 3 and 5
   * - cannot rise
     - word 10, bit 5
     - reads in elements 2 and 4
   * - cannot fall
     - word 3, bit 9
     - reads in elements 3 and 5
   * - address 6 reaches word 12
     - word 12
     - reads in elements 1 to 4

Without element 1, 2, 3 or 4 a good memory fails, because the next element reads the value that the missing one
should have written. The good memory also runs from a seeded random content, which fails without element 0. The trim
procedure runs against memories that read wrong below codes 0, 3, 6, 7 and 8, which must keep codes 1, 4 and 7 and
reject the last two.

Two planted faults patch ``rtl/wisrep_bist.sv`` and must fail the row ``bist_bench``.
``tests/faults/bist_drop_element.patch`` ends the run after element 4, and
``tests/faults/bist_drop_comparison.patch`` removes the read from element 3.

Results
-------

``signoff sim signoff/wisrep.toml bist --corner tt`` with the RTL of commit 2d7df33 and the testbench of commit
94108f0 printed ``failures = 0`` and ``unknown_outputs = 0`` in 2.2 s of CPU time. Each planted fault gave
``failures = 93`` through ``signoff run --only faults`` on a scratch copy whose configuration held these two faults
alone. Copies of the same RTL with each element dropped in turn, and with the read of each of elements 1 to 4
dropped in turn, were run through the same testbench. Each dropped read let exactly its own fault cases of the table
through, dropping element 0 or 5 let its own fault case through, dropping element 1, 2, 3 or 4 failed the good
memory, and every copy failed the check of the 160 operations.

``make bist-synth`` (Yosys ``synth`` after ``read_slang``) infers no latch and gives 139 generic cells, of which 20
are flip-flops. Mapped onto the sky130_fd_sc_hd typical library (``sky130_fd_sc_hd__tt_025C_1v80``) with
``dfflibmap`` and ``abc``, the design takes 146 cells and 1,205 um2 of cell area before placement.
