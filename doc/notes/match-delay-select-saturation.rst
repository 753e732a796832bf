match_delay select pair in saturation
=====================================

The select-path cell of match_delay is a copy of the oscillator's c2 cell with its multiplexer inputs held.
Those inputs were tied to the same follower levels (hp, hn) that hold the output cell's select pair, which
sit a VBE below a ring node. The multiplexer emitters then sat at 0.78 V while the data followers drove the
select bases to 1.35 and 1.65 V, so the select transistor that carried the tail current had 0.87 V of
forward base-collector bias in both data states. The cell followed the data slowly and with stored charge,
and the lane from the operating point stopped at its first time point in that transistor (xqm1s0).

The multiplexer inputs now come from their own rppd pair at a ring node's held high and low levels (rh, rl,
about 0.05 V and 0.35 V below VCC, on a quarter of the follower current), and hp and hn keep serving the
output cell's select pair. In a deck of idac and match_delay at typical the select transistor's
base-collector bias is 0.07 V, and the data reaches the output about 60 ps after the input crossing.
