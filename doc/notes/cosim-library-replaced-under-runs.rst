Logic library replaced under running simulations
================================================

Two whole-modulator runs ended with ngspice killed by a segmentation fault (exit code -11) after the
operating point, with nothing else in their logs. ``make cosim`` had rebuilt the Verilated logic
while they ran. tools/build_cosim.sh copied each new library over the old file in place, so the
pages that the running ngspice had mapped changed under it.

Fix: the script now copies the library to a temporary name in the same folder and renames it over
the old one. A running simulation keeps the old file's inode, and new runs load the new library.
Both runs passed when they were repeated.
