Tail mirror start-up in ddff and clkbuf
=======================================

With the supplies ramped from zero, clkbuf drew 1.9 mA instead of 12 mA after 3 ns. Its lv NMOS tails, 240 um2
of gate at l=1u, hung on a diode fed with about 150 uA, so the common gate took about 10 ns to charge. The ddff
used the same reference. Both now use tails of half the width at l=0.5u and twice the reference current, which
brings clkbuf to its full current about 4 ns after the ramp. The tail ratios are unchanged.
