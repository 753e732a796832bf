Power-up bench at the crossed corners
=====================================

``benches/power_up.py`` takes its band and dac from a table keyed by the four locked corner names (typical,
slow, fast and cold), and exits before writing a deck for any other corner. At each crossed corner of
``corners/crossed.toml`` it therefore stopped with "no band and dac for corner NAME", and no power-up figure
exists there. bias was simulated at no crossed corner as a result, because power_up is its only bench (idac
also runs in gvco_ddj).

The failure stays as recorded. The codes nearest 8 GHz at a crossed corner would have to come from a band sweep
at that corner, which ``benches/band_sweep.py`` runs only at the locked corners, and the bench would need an
entry for each crossed corner or a search of its own.
