Step control
============

The macro-level benches, ``pattern`` and ``trim``, simulate the whole macro in one ngspice transient and take
their transient settings from ``control()`` in ``wisrep_bench/stimulus.py``. The accuracy of such a run is set by
the truncation-error control (``trtol``) together with the largest step.

.. list-table:: Transient settings of the macro-level benches
   :header-rows: 1

   * - Setting
     - Value
   * - largest step
     - 50 ps
   * - trtol
     - ngspice default
   * - solver
     - KLU

A faster setting, ``trtol=1`` with a largest step of 1 ns, is only taken into ``control()`` when the step check
below agrees with a reference run at every read.

Step check
----------

``make step-check STEP_CORNER=ss`` runs ``python3 -m wisrep_bench.step_control --corner ss``. It records the
commit and ``git status --short`` of the work tree, copies the tree without ``.git`` and ``build``, netlists the
copy with ``make netlist``, and runs the first 40 cycles of the pattern (861 ns) twice through ``signoff sim`` at
the corner, one run after the other.

.. list-table:: Runs of the step check
   :header-rows: 1

   * - Run
     - Largest step
     - trtol
   * - reference
     - 20 ps
     - ngspice default
   * - trial
     - 1 ns
     - 1

The two decks differ only in their title, the ``.tran`` line and the ``.options trtol`` line. The first 420 ns of
the pattern hold the 16 writes and a single read of word 0, which can leave DOUT as it was. The window therefore
runs on through the read sweep and the first three reads that follow a complement write, and holds 19 reads.

The pattern's own rows need the whole sequence, so ``signoff sim`` reports them as not measured in the copy and
exits non-zero. Each run is judged instead from its ngspice log, which must hold no error and an analysis at the
corner's temperature, from its settled supply, which must be within 1% of the corner's, and from its data.

For every checked read the check compares the signed differential at SAE, taken as in the pattern bench
(BL15 - BLB15, positive in the direction of the bit that the read expects), and for every read that moves DOUT it
compares CLK to DOUT. The trial setting agrees when every differential is within 3 mV and every CLK to DOUT within
10 ps of the reference. A read that moves DOUT in one run only does not agree. The table, the tree state and the
diff of the tree against its commit are written to ``build/step_control/CORNER/``.

Run at ss
---------

The check was run once, with ``nice -n 10 make step-check STEP_CORNER=ss``, at ss (1.62 V, -40 C) on the
schematic netlists with estimated wire loads. No extracted layout was simulated. The tree was commit 99a6dd0
with these uncommitted changes, as ``git status --short`` gave them when the run started::

    M Makefile
    M spice/row_decoder.spice
    M tests/test_pattern.py
    M tests/test_pattern_post.py
    M wisrep_bench/pattern.py
    M wisrep_bench/pattern_post.py
    M wisrep_bench/stimulus.py
    M wisrep_bench/trim.py
    M wisrep_bench/waves.py
    M xschem/control.sch
    M xschem/sense_amp.sch
   ?? layout/
   ?? wisrep_bench/step_control.py

The changes to ``xschem/control.sch``, ``xschem/sense_amp.sch`` and ``spice/row_decoder.spice`` were design work in
progress. The reference run took 38 minutes and the trial run 16 minutes.

.. table:: Step check at ss, schematic, trial (trtol=1, 1 ns) against reference (20 ps)

   =====  ====  =====  ===========  ===========  =========  ==============  ==============  =========  ======
   Cycle  Word  After  Ref dv (mV)  Trial dv     Error      Ref CLK to      Trial CLK to    Error      Agrees
                                    (mV)         (mV)       DOUT (ns)       DOUT (ns)       (ps)
   =====  ====  =====  ===========  ===========  =========  ==============  ==============  =========  ======
   17     0     write  -8.77        -6.09        +2.67      3.9081          3.9135          +5.4       yes
   18     1     read   -10.41       -9.31        +1.09      3.8887          3.8756          -13.1      no
   19     2     read   -10.39       -8.84        +1.55      3.9195          3.8995          -20.0      no
   20     3     read   -10.42       -9.27        +1.15      3.9206          3.9056          -15.0      no
   21     4     read   -10.50       -9.05        +1.45      3.9217          3.9039          -17.8      no
   22     5     read   -10.41       -9.72        +0.69      3.9204          3.9061          -14.3      no
   23     6     read   -10.39       -8.74        +1.65      3.9207          3.9005          -20.2      no
   24     7     read   -10.42       -9.27        +1.15      3.9206          3.9056          -14.9      no
   25     8     read   -10.50       -9.02        +1.48      3.9223          3.9051          -17.2      no
   26     9     read   -10.41       -9.72        +0.69      3.9204          3.9061          -14.3      no
   27     10    read   -10.39       -8.74        +1.65      3.9207          3.9005          -20.2      no
   28     11    read   -10.42       -9.27        +1.15      3.9206          3.9056          -14.9      no
   29     12    read   -10.50       -9.05        +1.45      3.9228          3.9057          -17.1      no
   30     13    read   -10.41       -9.31        +1.10      3.9204          3.9060          -14.4      no
   31     14    read   -10.39       -8.84        +1.55      3.9207          3.9016          -19.1      no
   32     15    read   -10.42       -9.27        +1.15      3.9206          3.9062          -14.3      no
   35     15    write  -8.57        -6.33        +2.24      3.9133          3.9152          +1.9       yes
   37     14    write  -8.51        -6.07        +2.44      3.9106          3.9136          +3.1       yes
   39     13    write  -8.55        -6.28        +2.27      3.9112          3.9093          -1.9       yes
   =====  ====  =====  ===========  ===========  =========  ==============  ==============  =========  ======

Every differential agrees within 2.7 mV, and CLK to DOUT agrees within 5.4 ps on the four reads that follow a
write. On the 15 reads that follow a read, the trial run gives DOUT 13 to 20 ps early, so the trial setting does
not agree. The largest step stays at 50 ps with the default trtol.

In this tree state the macro misread at ss in both runs. Every read returned the complement of its word in all 16
bits (368 bit errors in the 40 cycles), SAE rose 39 to 59 ps after the addressed wordline, and the differential at
SAE was about 10 mV the wrong way, although the bitlines parted the right way 1 ns later. The comparison holds for
this state of the control and sense amplifier only, and was not repeated on a later tree.
