Self-test flow
==============

The self-test logic ``wisrep_bist`` (``rtl/wisrep_bist.sv``) is taken from SystemVerilog to a routed block on
sky130_fd_sc_hd by the stock OpenROAD flow scripts of ``$FLOW_HOME`` with the platform sky130hd. ``tools/flow.py``
runs the flow in ``build/flow``, which it empties first, and then times the routed block with OpenSTA at a slow
and a fast corner, one corner per session. ``make flow`` runs the script directly, and the command bench ``flow`` of
``signoff/wisrep.toml`` runs it for the rows ``flow_violations``, ``flow_setup_slow``, ``flow_hold_slow``,
``flow_setup_fast`` and ``flow_hold_fast``.

The flow runs synthesis, floorplan, placement, clock tree synthesis, global and detailed routing with antenna
repair, filler cells, metal density fill and the final extraction. The stock ``make lvs`` and KLayout DRC targets
are not run.

Flow settings
-------------

The settings are in ``flow/config.mk``. Every other variable keeps the platform's default.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - the RTL is SystemVerilog, and slang, built into Yosys here, is a complete front end for it
   * - ``ABC_CLOCK_PERIOD_IN_PS``
     - 20000
     - the flow reads the period from the SDC in ns and would pass 20 ps to abc
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30 %, 0.60
     - room for the hold buffers that the port budgets call for
   * - ``BUFFER_PORTS_ARGS``
     - ``-buffer_cell sky130_fd_sc_hd__buf_2``
     - the resizer otherwise buffers every port with the delay buffer clkdlybuf4s18_1
   * - ``CORNERS``
     - ``slow fast``
     - timing is repaired at both corners that are timed below
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold repair aims above the derated bound
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the SDC is read again once the clock tree is built, and timing is repaired after that
   * - ``USE_FILL``
     - 1
     - metal density fill adds about 3 s
   * - ``OR_SEED``
     - 1
     - the detailed router's only seed, fixed
   * - ``NUM_CORES``
     - 2 unless set outside
     - the flow shares the machine with macro simulations

``flow/post_cts.tcl`` sets ``::clock_tree_built``, sources the SDC through ``WISREP_SDC`` (the flow has unset
``SDC_FILE`` by then), runs ``repair_timing_helper`` and legalises the placement again.

Constraints
-----------

``flow/constraint.sdc`` defines ``clk`` at 20 ns (50 MHz). The macro is clocked from the same ``clk``, and every
port budget counts from the mean clock arrival at the block's registers (``at_mean_arrival`` of
``/opt/signoff/sdc.tcl``), which stands for the clock at the macro's CLK pin once the tree is built. Every input is
driven by a sky130_fd_sc_hd__buf_2, every output carries 10 fF, the largest transition is 1.5 ns, and cells and nets
take a derate of 0.95 early and 1.05 late, in the flow as well as in the timing below.

.. list-table::
   :header-rows: 1

   * - Ports
     - Faces
     - Latest
     - Earliest
   * - ``dout``
     - macro DOUT
     - input delay 5.0 ns, the read access
     - input delay 0 ns
   * - ``csb``, ``web``, ``addr``, ``din``, ``trim``
     - macro input registers
     - output delay 1.0 ns, a setup time with margin
     - output delay -0.5 ns, a hold time with margin
   * - every other input
     - tester and SoC
     - input delay 6 ns (30 % of the period)
     - input delay 0 ns
   * - ``done``, ``fail``
     - tester and SoC
     - output delay 6 ns (30 % of the period)
     - output delay 0 ns

The ``register_timing`` testbench (``make register-timing``, the datasheet's register timing) gives the macro's
input registers at most -0.16 ns of setup and 0.39 ns of hold at the pins over the five corners, on the schematic,
so the budgets of 1.0 ns and 0.5 ns keep a margin on both. TRIM is not registered in the macro and must be static
while the macro runs, so its budget is only a bound. Note that the hold budget, with the earliest tester and SoC
input at 0 ns, makes the flow insert delay cells on the paths that pass ``csb_i``, ``web_i``, ``addr_i``, ``din_i``
and ``test_mode`` to the macro pins, and these paths then set the worst setup slack at the slow corner.

Timing and figures
------------------

Each corner is one ``sta`` session (``flow/sta.tcl``) on the final netlist ``6_final.v`` and the SPEF
``6_final.spef`` that the flow's final step extracts from the routed layout with OpenRCX and the platform's
``rcx_patterns.rules``. That extraction has a single nominal corner, so the same parasitics are used at both
corners. The session fails unless ``check_setup`` finds every port and register constrained.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty of sky130_fd_sc_hd
     - Derate
     - Parasitics
   * - slow
     - ``ss_n40C_1v40``
     - 0.95 early, 1.05 late
     - final SPEF, nominal
   * - fast
     - ``ff_n40C_1v95``
     - 0.95 early, 1.05 late
     - final SPEF, nominal

The slow Liberty is characterised at 1.40 V, below the macro's 1.62 V supply floor, so the slow corner is
pessimistic.

The script prints five figures. ``violations`` is the count of detailed-route DRC violations in
``5_route_drc.rpt``, which must agree with the router's last count in its log, plus the antenna net violations that
``check_antennas`` finds in ``6_final.odb``. The four slacks are OpenSTA's worst slack over all paths, setup
(``worst_slack -max``, which includes recovery) and hold (``worst_slack -min``, which includes removal), in ns. The
script exits non-zero if the flow or a tool fails, a report is missing, or a figure can't be read, and then prints
no figure.

Results
-------

From ``signoff sim signoff/wisrep.toml flow --corner tt`` on the flow files of commit 48796d4 with
``rtl/wisrep_bist.sv`` of commit 2d7df33, timed on the extracted layout of the routed block.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Routing and antenna violations
     - 0
     - 0
   * - Setup slack, slow
     - 2.696 ns
     - at least 0
   * - Hold slack, slow
     - 0.222 ns
     - at least 0
   * - Setup slack, fast
     - 11.178 ns
     - at least 0
   * - Hold slack, fast
     - 0.127 ns
     - at least 0

The block has 373 cells without filler cells: 20 registers, 139 logic cells and inverters, 4 clock tree cells,
52 tap cells and 158 buffers from timing repair, of which 73 are hold delay cells. The die is 69.6 um by 69.6 um
(4,849.7 um2) with the standard cells at 59 % of the core. The worst hold path at the slow corner is the removal
check of the synchronised reset. The run took 189 s of wall time and 249 s of CPU time (user and system,
``/usr/bin/time``) with ``NUM_CORES`` at 2.
