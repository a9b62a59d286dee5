Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges that the five sign-off
corners do not cover, with ``make crossings`` (``signoff run tools/crossings.toml``) on the circuit of commit
c766424, on the schematic. The corners are slow and cold (ss, 1.62 V, -40 C), fast and hot at the lowest supply
(ff, 1.62 V, 85 C), MIM capacitance high with fast devices (ff, 1.98 V, 85 C, res and cap high) and MIM capacitance
low with slow devices (ss, 1.62 V, -40 C, res and cap low). The rows repeat the specification's limits and the
project's own floors. The run is outside CI.

.. list-table::
   :header-rows: 1

   * - Bench and row
     - Limit
     - Worst
     - Where
     - Range
     - Status
   * - ``snm``, read SNM
     - at least 150 mV
     - 434 mV
     - fast and hot, 1.62 V
     - 434 to 491 mV
     - met
   * - ``write_trip``
     - at least 0.35 V
     - 0.606 V
     - slow and cold
     - 0.606 to 0.708 V
     - met
   * - ``replica``, code 0
     - at least 40 mV
     - 43.7 mV
     - fast and hot, 1.62 V
     - 43.7 to 108 mV
     - met
   * - ``replica``, code 4
     - 80 to 250 mV
     - 97.4 mV
     - fast and hot, 1.62 V
     - 97.4 to 158 mV
     - met
   * - ``write_margin``, write pulse over flip time
     - at least 2
     - 1.91
     - MIM high, ff
     - 1.91 to 3.11
     - missed

The write pulse misses the project's floor of 2 at ff with high MIM capacitance in four of its 16 values. The far
cell still flips, with less than twice its flip time to spare. This case is listed in ``signoff/pending`` as
``crossings`` and is not mended yet. The replica bench printed 15 differentials at code 0 in place of 16, and the
missing value was not traced.
