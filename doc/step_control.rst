Step control
============

The ``pattern`` testbench simulates the whole macro in one ngspice transient. It and the ``trim`` and ``supply``
testbenches take their transient settings from ``control()`` in ``wisrep_bench/stimulus.py``, and the pattern
passes its own trtol. The accuracy of such a run is set by the truncation-error control (``trtol``) together with
the largest step. The replica testbench writes its settings in its own deck.

.. list-table:: Transient settings
   :header-rows: 1

   * - Setting
     - ``pattern``
     - ``trim``, ``supply``, ``replica``
   * - largest step
     - 1 ns
     - 1 ns
   * - trtol
     - 0.5
     - 0.4
   * - bypass
     - on
     - on
   * - solver
     - KLU
     - KLU

A setting is taken only when the step check below agrees with a reference run at every read.

Step check
----------

``make step-check STEP_CORNER=ss`` runs ``python3 -m wisrep_bench.step_control --corner ss``. It records the
commit and ``git status --short`` of the work tree, copies the tree without ``.git`` and ``build``, netlists the
copy with ``make netlist``, and runs the first 40 cycles of the pattern (861 ns) through ``signoff sim`` at the
corner, once as the reference (20 ps largest step, default trtol, no bypass) and once for each trial setting. The
runs go side by side, each in its own copy. The decks differ only in their title, the ``.tran`` line and the
``.options`` lines. The first 420 ns of the pattern hold the 16 writes and a single read of word 0, which can leave
DOUT as it was. The window therefore runs on through the read sweep and the first three reads that follow a
complement write, and holds 19 reads.

The pattern's own rows need the whole sequence, so ``signoff sim`` reports them as not measured in the copy and
exits non-zero. Each run is judged instead from its ngspice log, which must hold no error and an analysis at the
corner's temperature, from its settled supply, which must be within 1% of the corner's, and from its data.

For every checked read the check compares the signed differential at SAE, taken as in the pattern testbench
(BL15 - BLB15, positive in the direction of the bit that the read expects), and for every read that moves DOUT it
compares CLK to DOUT. A trial agrees when every differential is within 3 mV and every CLK to DOUT within 10 ps of
the reference. A read that moves DOUT in one run only does not agree. The tables, the tree state and the diff of
the tree against its commit are written to ``build/step_control/CORNER/``.

Runs at ss
----------

Both runs were made at ss (1.62 V, -40 C) on the schematic netlists with estimated wire loads, with a clean work
tree, beside other simulations on the 8 cores. No extracted layout was simulated. The circuit was the same in both
(commit 99d43a6 for the first run and 05886cb for the second, which differ only in the trial settings of the
step check). The reference gave the same differentials in both, and took 2185 s in the second.

.. list-table:: Worst errors against the 20 ps reference over the 19 reads
   :header-rows: 1

   * - Run
     - Trial
     - Largest step
     - trtol
     - Bypass
     - Differential (mV)
     - CLK to DOUT (ps)
     - Agrees
     - Time (s)
   * - first
     - capped
     - 50 ps
     - default
     - off
     - 10.5
     - 24.2
     - no
     - 939
   * - first
     - loose
     - 1 ns
     - 1
     - on
     - 7.7
     - 14.9
     - no
     - 672
   * - first
     - 0.5
     - 1 ns
     - 0.5
     - on
     - 3.3
     - 7.4
     - no
     - 889
   * - second
     - 0.4
     - 1 ns
     - 0.4
     - on
     - 2.5
     - 3.5
     - yes
     - 1060
   * - second
     - 500 ps
     - 500 ps
     - 0.5
     - on
     - 4.2
     - 3.9
     - no
     - 1011
   * - second
     - plain
     - 1 ns
     - 0.5
     - off
     - 2.8
     - 5.1
     - yes
     - 1253

The time is the wall time of each run, from its deck to the end of its log, with the runs going side by side and
with other simulations on the machine, so it compares the trials of one run and no more.

The 50 ps step that CI used until then gave differentials 10 mV high or low depending on the word (95.6 to
116.3 mV against 105.4 to 106.1 mV in the reference) and CLK to DOUT 13 to 24 ps late. The word-to-word spread
of the differential in earlier pattern runs at ss came from the step, not from the address path.

trtol=0.4 with 1 ns steps and bypass agrees at every read (within 2.5 mV and 3.5 ps) and is the setting now in
``control()``. Without bypass, trtol=0.5 agrees too but takes a fifth longer, so bypass costs no accuracy here.
With bypass, trtol=0.5 misses the 3 mV bound on two or three reads in each run. The replica testbench was checked
the same way on its own, at ss and codes 0 and 4 (one run each of ``benches/replica.sp`` with the loop cut to those
codes): against a 10 ps reference, trtol=0.4 with 1 ns steps and bypass was within 1.8 mV on every read, and its
former 20 ps step within 0.2 mV, while 50 ps was 21 mV high.

A third run at ss, on commit a7f82e2 with the drawn core extracted, tried three settings that might cut the
time further. The reference took 1882 s of analysis time, as ``rusage all`` printed it.

.. list-table:: Worst errors against the 20 ps reference over the 19 reads, third run
   :header-rows: 1

   * - Trial
     - Setting
     - Differential (mV)
     - CLK to DOUT (ps)
     - Agrees
     - Analysis time (s)
     - Timepoints (rejected)
   * - gear
     - trtol=0.4, 1 ns, bypass, Gear integration
     - 0.5
     - 5.8
     - yes
     - 1242
     - 34282 (10575)
   * - reltol
     - trtol=0.2, 1 ns, bypass, reltol=2e-3
     - 1.1
     - 2.7
     - yes
     - 891
     - 23696 (7223)
   * - gearloose
     - trtol=1, 1 ns, bypass, Gear integration
     - 1.9
     - 15.2
     - no
     - 900
     - 23365 (7066)

None of them is taken into ``control()``. Gear integration needs a third more timepoints than the trapezoidal
rule at the same trtol. reltol=2e-3 with trtol=0.2 keeps the truncation tolerance of trtol=0.4 and took 3.7 Newton
iterations per timepoint, as trtol=0.4 does in the ``trim`` testbench, so it saves no iterations. About 30% of the
timepoints are rejected in every setting. Each timepoint costs about 10 ms, two thirds of it in device evaluation,
and the timepoints gather within 4 ns of the rising clock edge and 3 ns of the falling one, where the edges of the
read or write follow one another. A shorter run (ten cycles, ss, same commit) that moved every input change from
the falling clock edge to 1.5 ns after the rising one took as many timepoints (5797 against 5753), so the burst at
the falling edge comes from the clock itself and not from the inputs.

Fourth run
----------

The fourth run compared two more trials at ss, trtol=0.5 and trtol=0.6 with 1 ns steps and bypass, with the
reference of the third run, on the same macro circuit (commit b106a52, which changes only the ``trim`` and
``replica`` testbenches against a7f82e2). The trials were run by hand, each from a copy of the tree whose
``benches/pattern.sp`` held the deck that ``step_control.deck()`` writes for the setting, through
``signoff sim signoff/wisrep.toml pattern --corner ss -j 1``, and compared with ``step_control.collect()`` and
``step_control.compare()``. Other simulations ran beside them.

.. list-table:: Worst errors against the 20 ps reference of the third run, over the 19 reads
   :header-rows: 1

   * - Trial
     - Differential (mV)
     - CLK to DOUT (ps)
     - Agrees
     - Analysis time (s)
     - Timepoints
   * - trtol=0.5
     - 2.1
     - 4.2
     - yes
     - 727
     - 21258
   * - trtol=0.6
     - 5.2
     - 7.5
     - no
     - 697
     - 19842

On the drawn core trtol=0.5 agrees, where on the circuit of the first run it missed by up to 0.3 mV. It takes about
a tenth fewer timepoints than trtol=0.4 (23696 in the third run's reltol trial, whose steps are those of 0.4), and
the ``pattern`` testbench now runs at trtol=0.5. The ``trim`` and ``supply`` testbenches keep 0.4 from
``control()``, because no step check was run on them at 0.5. The check ran before the sense amplifier's tail moved onto
STROBE (commit ba93821). Its trials are now the pattern's setting, 0.4 and 0.6.

Fifth run
---------

``make step-check STEP_CORNER=ss`` ran on commit c0dc816 with a clean work tree, which has the sense amplifier's
tail on STROBE, the registers clocked from CKB and the half-width copy chain, with the drawn core extracted. The
four runs went side by side, beside other simulations on the machine. All three trials agree with the reference at
all 19 reads, so the pattern keeps trtol=0.5.

.. list-table:: Worst errors against the 20 ps reference over the 19 reads, fifth run (commit c0dc816)
   :header-rows: 1

   * - Trial
     - Differential (mV)
     - CLK to DOUT (ps)
     - Agrees
     - Analysis time (s)
     - Timepoints (rejected)
   * - reference, 20 ps, default trtol, no bypass
     -
     -
     -
     - 3444
     - 43541 (0)
   * - pattern, trtol=0.5
     - 1.3
     - 3.7
     - yes
     - 1671
     - 20880 (6325)
   * - trtol=0.4
     - 2.4
     - 1.9
     - yes
     - 1753
     - 22935 (6955)
   * - trtol=0.6
     - 2.7
     - 3.5
     - yes
     - 1582
     - 19283 (5743)

trtol=0.6 agrees on this circuit, where on commit b106a52 it missed by 2.2 mV, and would take about a twelfth
fewer timepoints than 0.5. It is not taken, because it agreed in one run only, and its 5% less analysis time is
far from what the CPU budget needs.

An earlier check, on a state of the control and sense amplifier that misread at ss, compared trtol=1 with 1 ns
steps against the same reference and found DOUT 13 to 20 ps early on reads after reads. That state is gone, and
its table was not kept.
