Crossings
=========

Each block's shortest testbench is run once, outside CI, at the crossings of the specification's ranges that the
five sign-off corners do not cover, with ``make crossings`` (``signoff run tools/crossings.toml``). The corners are
the four ends of supply (1.62 and 1.98 V) and temperature (-40 and 85 C) at tt, ss and ff, except ss at 1.62 V and
-40 C and ff at 1.98 V and 85 C, which the sign-off corners hold, with slow devices run at res and cap high and fast
devices at res and cap low. Three more run against the sign-off pairing of passives: ss at 1.62 V and -40 C with MIM
capacitance low, ff at 1.98 V and 85 C with MIM capacitance high, and ff at 1.62 V and 85 C with typical passives.
The rows repeat the specification's limits and the project's own floors.

Results
-------

The run below was made with ``make crossings`` on commit 58fb8ca, with the replica column and the sense amplifier
simulated from their extracted layout and every other block from its schematic. It ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Testbench and row
     - Limit
     - Worst
     - Where
     - Range
     - Status
   * - ``snm``, read SNM
     - at least 150 mV
     - 434 mV
     - ff, 1.62 V, 85 C
     - 434 to 580 mV
     - met
   * - ``write_trip``
     - at least 0.35 V
     - 0.599 V
     - ss, 1.62 V, 85 C
     - 0.599 to 0.806 V
     - met
   * - ``replica``, code 0
     - at least 40 mV
     - 57.5 mV
     - ss, 1.98 V, 85 C
     - 57.5 to 142.6 mV
     - met
   * - ``replica``, code 4
     - 80 to 250 mV
     - 111.3 mV
     - ss, 1.98 V, -40 C
     - 111.3 to 185.7 mV
     - met
   * - ``trim``, kept code
     - 40 to 180 mV
     - 72.8 mV
     - ss, 1.98 V, 85 C
     - 72.8 to 151.9 mV
     - met
   * - ``write_margin``, write pulse over flip time
     - at least 2
     - 2.35
     - tt, 1.98 V, 85 C
     - 2.35 to 3.03
     - met

The trim search kept code 1 at every corner. The replica testbench prints the four reads at codes 0 and 4, the trim
testbench the three reads at the kept code, and the write pulse is the lowest of its values.

.. list-table:: Replica and trim testbenches at the crossings, commit 58fb8ca
   :header-rows: 1

   * - Corner
     - Code 0 (mV)
     - Code 4 (mV)
     - Kept code 1 (mV)
     - Far wordline at SAE, code 0 (%)
     - Write pulse over flip time
   * - tt, 1.62 V, -40 C
     - 123.3 to 138.8
     - 164.7 to 182.4
     - 136.9 to 150.1
     - 96.6
     - 2.98
   * - tt, 1.62 V, 85 C
     - 85.3 to 96.5
     - 127.3 to 141.6
     - 96.6 to 107.8
     - 97.2
     - 2.57
   * - tt, 1.98 V, -40 C
     - 84.9 to 99.3
     - 132.7 to 153.7
     - 99.5 to 113.0
     - 90.7
     - 2.77
   * - tt, 1.98 V, 85 C
     - 74.8 to 88.5
     - 127.3 to 145.4
     - 90.5 to 102.9
     - 94.0
     - 2.35
   * - ss, 1.62 V, -40 C
     - 103.3 to 117.9
     - 145.6 to 160.0
     - 116.6 to 129.6
     - 96.1
     - 3.03
   * - ss, 1.62 V, 85 C
     - 66.5 to 78.7
     - 112.9 to 125.6
     - 79.1 to 90.2
     - 96.7
     - 2.65
   * - ss, 1.98 V, -40 C
     - 62.4 to 75.3
     - 111.3 to 130.6
     - 76.9 to 89.9
     - 88.8
     - 2.85
   * - ss, 1.98 V, 85 C
     - 57.5 to 69.6
     - 113.1 to 130.7
     - 72.8 to 85.1
     - 93.3
     - 2.43
   * - ss, 1.62 V, -40 C, MIM low
     - 104.0 to 118.2
     - 137.3 to 155.8
     - 114.7 to 126.8
     - 96.0
     - 2.89
   * - ff, 1.62 V, 85 C, typical passives
     - 94.0 to 105.8
     - 137.0 to 151.8
     - 105.8 to 117.2
     - 97.2
     - 2.55
   * - ff, 1.62 V, -40 C
     - 127.5 to 142.6
     - 164.4 to 185.7
     - 137.1 to 151.9
     - 96.5
     - 2.92
   * - ff, 1.62 V, 85 C
     - 94.1 to 106.0
     - 132.8 to 148.2
     - 105.1 to 116.6
     - 97.2
     - 2.46
   * - ff, 1.98 V, -40 C
     - 96.0 to 111.0
     - 142.4 to 162.3
     - 110.6 to 123.8
     - 91.0
     - 2.71
   * - ff, 1.98 V, 85 C, MIM high
     - 86.2 to 99.7
     - 144.5 to 163.3
     - 102.6 to 115.7
     - 94.2
     - 2.43

The far wordline at SAE at code 0 is not a row of this configuration. It is 88.8% of VDD with ss at 1.98 V and
-40 C, under the 90% that ``replica_far_wordline`` holds at the sign-off corners, and 90.7 and 91.0% with tt and ff
at 1.98 V and -40 C. Every read of the replica testbench ends right there.
