==================
KEEL design notes
==================

Each note records a design failure met while building KEEL, with its cause
and its fix. Figures name the run that made them and come from schematic
simulation unless a note says otherwise.

1. Flip fraction near its limit with a small pull-down
======================================================

With the pull-down at 0.64/0.15 um, the four-die flips bench at typical
process, 1.62 V and -40 C flipped 7.6 % and 7.7 % of the bits in its two
mismatch samples (``signoff sim`` of bench flips, schematic). The offset of
a cell was shared between the pull-up pair (23 mV Vt sigma) and the
pull-down pair (11 mV), whose weights move apart with supply and
temperature, so the sign of the offset turned in many cells.

The pull-down was made 1.0/0.2 um, which cuts its Vt sigma to 7.5 mV and
leaves the pull-up pair in charge of the offset. The same run then gave
2.6 % and 4.4 %. The cell ratio rose from 1.52 to 1.79.

2. Four-die wakes ran the machine out of memory
===============================================

Each instance of a kit transistor carries its own copies of every model bin,
about 0.8 MB, so one run of the four-die netlist (about 7,000 devices) takes
5.6 GB. Four such runs at once on a 24 GB machine ended with one of them
killed by the kernel. Sign-off in CI therefore runs with as many parallel
simulations as the free memory allows at 6 GB each.
