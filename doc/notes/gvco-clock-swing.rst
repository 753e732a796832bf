Oscillator output swing
=======================

The ring cells swing about 0.2 V single-ended at 8 GHz, less than the 0.36 V that the replica loop sets, because
four cells a half period leave each node no time to settle. The output cell co first had the ring cells' tail
current and gave the dcc 0.2 V, below the standard CML level. A tail 1.5 times larger gave 0.35 V, but its low
level then forward-biased the base-collector junction of co's input transistors by 0.36 V. co now runs at 1.25
times a ring cell's current. At the codes nearest 8 GHz it gives 0.26 to 0.30 V single-ended at the four
corners. Over all bands and codes the lowest is 0.23 V, at the cold corner in band 0 at dac 0, where the
ring runs at 6.7 GHz, a setting that the FLL never keeps at that corner.
