Running the crossed corners
===========================

signoff sim prints a run's figures on one line as ``name=value``. A name printed more than once in the run
shows as ``least..greatest``, a value that is not a number as ``none``, and past 30 figures the line ends with
"and N more". The first version of ``benches/crossed.py`` read only plain numbers, so it took cml_tree's
``tedge`` (a measure inside the deck's loop) as garbled. It now reads all three forms, and
doc/crossed_corners.rst was rewritten with ``--from-logs`` from the logs of the same runs.

Each run of a bench empties signoff's folder for that bench, so only the last corner's deck and ngspice log
are left there. The ngspice log of gvco_ddj at hot_fast_low was lost this way and was read from a second run
at that corner, which failed the same way. The script now copies each corner's folder to build/crossed/ before
the next corner starts.

cmos_demux took 16 to 19 minutes a run on the shared machine, close to the 20 minutes that
signoff/pathgate.toml allows, so corners/crossed.toml allows 40. The change was made while the first
crossed run was under way, and its last corner ran under it.
