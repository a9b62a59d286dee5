Replica testbench cells at mid-rail
===================================

The replica and write-margin testbenches load wordline 15 with 15 bitcells whose bitlines are tied to VDD, and
hold a whole column beside the critical one for the bitline capacitance. None of these cells is ever written. The
operating point found the symmetric solution for every one of them, with Q and QB both at about 0.61 V at ss, and
they stayed there for the whole run. A cell at mid-rail has both access devices half on, so the wordline carried
a load that no written row has. At ss wordline 15 rose from 10% to 90% in 251 ps against 317 ps in the pattern, the
window from WL to SAE was 274 ps against 252 ps, and the differential at the default code was 153 to 159 mV
against 105 to 110 mV in the pattern, both with a 20 ps largest step.

Each unwritten cell now starts from stored data (an ``.ic`` on Q and QB, alternating 0 and 1 along the row). In one
run of the replica testbench at ss, codes 0 and 4, trtol=0.4 with 1 ns steps, the differential at code 4 became
103.3 to 108.1 mV and the window 252.6 ps, within 4 mV and 1 ps of the pattern's reference run at ss
(``doc/step_control.rst``). The differential at code 0 fell from 97 to 101 mV to 55 to 57 mV. A deck test checks
that every unwritten cell of both testbenches has its initial data.
