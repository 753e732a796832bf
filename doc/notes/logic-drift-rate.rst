Drift rate in the logic bench
=============================

The first +5 K case on the stand-in plant ramped the temperature over 100 us after lock, with a temperature
coefficient of -0.1 %/K. The main ring reached 0.488 % off 8 GHz, against 0.4 %. The ring moved 0.5 % within
three replica windows (37 us each), while tracking moves the dac one code a window and the trim one code an
idle window, so neither loop could follow. The tracking loops are meant for thermal drift, which is far
slower, so the case now ramps over 1 ms, and the 60 K ramp moves the ring by 0.001 % of f a microsecond. At
those rates the worst main ring error was 0.138 % and 0.159 % on the stand-in plant.
