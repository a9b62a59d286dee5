Largest step of 50 ps
=====================

The macro-level testbenches held every step to 50 ps with the default trtol. Against a run held to 20 ps, on the
first 40 pattern cycles at ss, that setting put the differential at SAE up to 10.5 mV high or low depending on the
word, and CLK to DOUT 13 to 24 ps late. The spread of the differential from word to word that earlier pattern runs
showed at ss came from the step and not from the address path. In the replica testbench at ss and code 4, 50 ps
read 21 mV higher than a 10 ps run.

The step now follows the truncation error at trtol=0.4 with a largest step of 1 ns and device bypass, which agrees
within 2.5 mV and 3.5 ps (``doc/step_control.rst``, the second step check, commit 05886cb).
