wisrep datasheet
================

wisrep is a 16-word by 16-bit single-port SRAM hard macro on SKY130 (sky130A) for the packet and coefficient
buffers of a low-power radio SoC. It contains 256 6T cells, a static NAND row decoder with inverter wordline
drivers, a PMOS precharge and equalizer on each bitline pair, inverter write drivers through NMOS column pass gates,
and a latch-type sense amplifier with PMOS bitline isolation in each column. Every input is registered at the
rising edge of CLK. A read is self-timed by a replica bitline: 16 replica cells discharge RBL, whose load is
selected by the 3-bit code on TRIM, and the trip of RBL fires the sense enable and ends the wordline pulse. A write
has its own, longer replica load that TRIM does not touch.

The self-test ``wisrep_bist`` is placed beside the macro. It runs March C- over the 16 words in test mode, holds
the trim register that drives TRIM, and lets the SoC reload the kept code after every reset (`Self-test`_).

Every figure below names the run that made it. Transistor figures come from ngspice 45 with the kit's nfet_01v8 and
pfet_01v8 models, with the replica column and the sense amplifiers simulated from the extraction of the drawn core
and every other block from its schematic with estimated wire loads. Model figures come from the Python model of
``doc/model.rst``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDD
     - 1.62 to 1.98 V, 1.8 V nominal
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 50 MHz (20 ns cycle, 50% duty), the only frequency characterised

.. list-table:: Corners of the sign-off runs
   :header-rows: 1

   * - Corner
     - Process (nfet, pfet)
     - VDD (V)
     - Temperature (C)
     - Resistors and MIM capacitors
   * - tt
     - typical, typical
     - 1.80
     - 25
     - typical
   * - ss
     - slow, slow
     - 1.62
     - -40
     - high
   * - ff
     - fast, fast
     - 1.98
     - 85
     - low
   * - sf
     - fast, slow
     - 1.62
     - 85
     - typical
   * - fs
     - slow, fast
     - 1.62
     - -40
     - typical

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Timing
   * - CLK
     - in
     - a cycle starts at the rising edge
     - 20 ns period, 10 ns high
   * - CSB
     - in
     - chip select, active low, registered
     - setup and hold as below
   * - WEB
     - in
     - write enable, active low, registered
     - setup and hold as below
   * - ADDR[3:0]
     - in
     - word address, registered
     - setup and hold as below
   * - DIN[15:0]
     - in
     - write data, registered
     - setup and hold as below
   * - DOUT[15:0]
     - out
     - read data, held through writes and deselected cycles until the next read
     - valid at most 5.0 ns after the rising edge of a read
   * - TRIM[2:0]
     - in
     - sense timing code, 0 the shortest delay and 4 the default, not registered
     - static while the macro runs; changed only with CSB high for a whole cycle
   * - VDD, VSS
     - supply
     - core supply and ground
     -

In SPICE the buses are flattened as ADDR0 to ADDR3, DIN0 to DIN15, DOUT0 to DOUT15 and TRIM0 to TRIM2, in that
order after CLK CSB WEB, with VDD and VSS last.

Timing
------

Setup and hold are taken at the pins, each pin driven by a sky130_fd_sc_hd__buf_2, between the crossings of CLK
and the data pin at half supply. ``make register-timing`` runs the ``register_timing`` testbench
(``benches/register_timing.sp``) on the control and the 22 input registers on their clock line, on the schematic,
and bisects the data edge against the clock edge to 3 ps. Each figure is the bisection's passing end moved 10 ps
further out. The registers take their clock two inverters after CLK, so setup is negative and hold positive.

.. list-table:: Input register timing, ``make register-timing`` on commit f6e9de5 (ps)
   :header-rows: 1

   * - Corner
     - Setup, data rising
     - Setup, data falling
     - Hold, data rising
     - Hold, data falling
   * - tt
     - -131
     - -201
     - 165
     - 223
   * - ss
     - -143
     - -301
     - 187
     - 323
   * - ff
     - -119
     - -157
     - 153
     - 180
   * - sf
     - -144
     - -218
     - 196
     - 240
   * - fs
     - -151
     - -265
     - 189
     - 286

A data pin that changes at least 0 ns before the rising edge of CLK and at least 0.5 ns after it is therefore taken
correctly at every corner, which is the budget that the self-test's flow uses (``doc/flow.rst``).

Read access (CLK to DOUT at half supply, DOUT loaded by a kit inverter and 10 fF) comes from the pattern testbench
in the signoff runs on commit 58fb8ca (README, Results): 4.56 ns at ss, the worst corner, and 2.42 to 3.83 ns at
the other corners, against at most 5.0 ns.

The macro was run only at the 20 ns cycle of the pattern, so no shorter cycle is specified. In that cycle the
precharge is back and SAE has fallen well before the next rising edge (`Read and write cycles`_).

Read and write cycles
---------------------

At the rising edge of CLK with CSB low, the registers take the inputs and the precharge turns off. The wordline
enable rises after a delay that is matched to the register and predecoder path, so no wordline rises on a stale
address. In a read, the replica wordline rises a fixed advance before the wordline, the 16 replica cells discharge
RBL, and when RBL crosses the trip gate's threshold the wordline falls and SAE rises. SAE turns the isolation of the
sense amplifiers off, STROBE fires their tails three gates later, and the output latch takes the result, so DOUT
changes once, to the word read. The precharge returns after the wordline has fallen, and SAE falls after the
bitlines are back near VDD.

In a write, the drivers and column pass gates turn on with the precharge off, before the wordline rises. RBL then
carries every trim unit and the write bank, so the write pulse does not depend on TRIM. SAE and STROBE stay low, so
DOUT keeps the last word read. With CSB high nothing moves.

.. figure:: read_write_cycle.png

   A write of word 14 followed by a read of word 15 at tt, 1.8 V and 25 C: CLK, the two wordlines, SAE and STROBE,
   the bitlines and latch nodes of bit 15, and DOUT15. From ``signoff sim signoff/wisrep.toml pattern --corner tt``
   on commit 35a88b6, whose circuit is that of this release, with the core extracted; drawn by
   ``python3 tools/plots.py --pattern RUN``.

Trim procedure
--------------

The differential on the bitlines at SAE follows the replica load that TRIM selects, so a production tester can move
the read timing one step at a time. The tester:

1. holds test_mode high and loads code 0 through trim_in and trim_load,
2. pulses start and waits for done, and records whether fail stayed low,
3. steps the code up by one and repeats, up to code 7,
4. keeps the first passing code plus one guard step,
5. rejects a part whose first pass is above code 6, or that passes at no code.

start alone clears done and fail, so no reset is needed between codes and the code on TRIM is always the code under
test. The kept code is stored by the SoC. After every reset the trim register of the self-test returns to the
default code 4, and the SoC must load the kept code through soc_trim and soc_trim_load, outside test mode, at the
third rising edge of CLK after rst_n rises or later. A load at the first or second edge is lost, because the
synchronised reset still holds the trim register then.

.. figure:: dv_code.png

   The differential at SAE against the code at the five corners: model lines (read of 0 solid, read of 1 dotted)
   and replica-circuit transients at code 4 and the kept code (circles, every read), from the model bench in
   ``signoff sim`` at each corner on a clean clone of commit f251338 (``doc/model.rst``). The grey band is the 80 to
   250 mV of the default code.

.. figure:: read_fail.png

   Modelled read failure probability per bit against the code, at each corner's supply and temperature, from the
   same run.

On commit 58fb8ca the model reads at most 8.23 mV (ss) away from the replica circuit, within the 20 mV of
``model_agreement`` (``doc/model.rst``). On transistors the trim search keeps code 1 at every corner, where the
differential is 76.5 mV at its lowest (fs), within 40 to 180 mV.

Self-test
---------

``wisrep_bist`` (``rtl/wisrep_bist.sv``, ``doc/self_test.rst``) is synthesisable SystemVerilog on sky130_fd_sc_hd.
In test mode it drives CSB, WEB, ADDR and DIN through a multiplexer and compares every word read one cycle after the
read. Outside test mode the functional inputs pass straight through.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - the macro's CLK, and the power-up reset, active low, released two rising edges later
   * - test_mode
     - in
     - hands the macro pins to the self-test and the trim register to the tester
   * - start
     - in
     - clears done and fail and begins a run, in test mode
   * - done, fail
     - out
     - end of run, and a word read wrong since the last start
   * - trim_in[2:0], trim_load
     - in
     - tester code and its load strobe, in test mode
   * - soc_trim[2:0], soc_trim_load
     - in
     - SoC code and its load strobe, outside test mode
   * - trim[2:0]
     - out
     - to TRIM, 4 after reset
   * - csb_i, web_i, addr_i[3:0], din_i[15:0]
     - in
     - functional inputs
   * - csb, web, addr[3:0], din[15:0]
     - out
     - to CSB, WEB, ADDR and DIN
   * - dout[15:0]
     - in
     - from DOUT

A run takes 160 operations, one a cycle, and done rises at the 161st rising edge after the one that took start.

In the whole CI run on a clean clone of commit e476dd1 the testbench ended with no failed check and no unknown output after reset, both planted logic faults
were caught, and the flow routed the self-test with no violation. Its worst slacks with a 5% derate were 2.696 ns
(setup) and 0.222 ns (hold) at the slow corner and 11.178 ns and 0.127 ns at the fast corner.

Electrical characteristics
--------------------------

Figures from the signoff runs on commit 58fb8ca (README, Results), the worst over the corners where a row holds
several. Both differentials also hold at the supply and temperature ends of tt, ss and ff and at the MIM crossings
(``doc/crossings.rst``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Status
   * - read access
     - at most 5.0 ns
     - 4.56 ns (ss)
     - met
   * - differential at SAE, default code
     - 80 to 250 mV
     - 106.1 mV (fs)
     - met
   * - differential at SAE after trim
     - 40 to 180 mV
     - 76.5 mV (fs)
     - met
   * - supply current, 50 MHz, alternating reads and writes, tt
     - at most 150 uA
     - 233.7 uA
     - not met
   * - read static noise margin
     - at least 150 mV
     - 402 mV (sf)
     - met
   * - read static noise margin, worst of 50 mismatch samples, 1.62 V, 85 C
     - at least 90 mV
     - 396 mV
     - met
   * - bitline write trip
     - at least 0.35 V
     - 0.562 V (fs)
     - met
   * - sense amplifier offset sigma, 50 samples, extracted
     - at most 12 mV
     - 6.86 mV
     - met
   * - modelled read failure rate per bit after trim, 1.62 V
     - below 1e-6 (stretch)
     - 1.4e-48 (fs), from the model
     - printed only

The idle current of the whole macro was 378 nA at tt (``make supply-breakdown`` on commit ba93821) and 108 nA on
commit c0dc816, where the cells' branch read -88 nA because cells were still settling from the supply ramp, so
neither figure is a settled leakage.

Area
----

The core is drawn and its area is reported by signoff (``replica_column.area_um2`` and ``sense_amp.area_um2`` in
``signoff run signoff/replica_column.toml`` and ``signoff run signoff/sense_amp.toml`` on commit 35a88b6). The rest
of the macro is not drawn, so its area below is an estimate. The array is counted at the replica cell as it is drawn
today (14.1 by 8.2 um, each device in its own guard ring), which a compact cell under logic rules would cut several
times. The periphery is counted as sky130_fd_sc_hd cells of the same function (dfxtp_1 at 20.0 um2 for a register,
nand3_1 at 5.0 um2, inv_4 at 6.3 um2 for a wordline driver, and about 30 um2 for the precharge, write driver and
output latch of a column), without wiring.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Source
   * - replica column (42.7 by 158.4 um)
     - 6,769
     - drawn, signoff
   * - sense amplifier (20.8 by 14.5 um)
     - 301
     - drawn, signoff
   * - 16 sense amplifiers
     - 4,820
     - the drawn sense amplifier, 16 times
   * - 256 bitcells
     - about 29,600
     - estimate, at the drawn replica cell
   * - registers, decoder, control and column periphery
     - about 1,300
     - estimate, as kit cells without wiring
   * - macro
     - about 42,500
     - estimate
   * - self-test ``wisrep_bist`` (69.6 by 69.6 um die)
     - 4,850
     - routed by the stock flow (``doc/flow.rst``)
