First-edge phase sweep
======================

Generated from the runs' records by ``python3 -m benches.phase_sweep --page``, which ``make phases`` calls
after running every corner. Do not edit.

Between bursts the main ring runs free, so the first data edge of a burst can land at any phase of the clock.
A data edge that lands while the ring output switches leaves a runt there, which the dcc and clkbuf can square
into an extra clock pulse, in a window a few picoseconds wide. The sweep runs gvco_ddj's deck (gvco_pair,
idac, a dcc and clkbuf load, PRBS7 through the limamp, at the corner's band and dac) on the schematic, with
the data moved later in steps of 1/128 of the main ring's idle period. It runs every 4th step (32 phases over
one period), then the 6 steps around the phase with the smallest runt at the ring output and those around the
phase with the latest first good bit, where the two differ. The deck is built from benches/gvco_ddj.sp at run
time and cut 33 UI after the first preamble bit.

Bits are counted from the first preamble bit (bit 1). The settled delay is the median delay from a data edge
at the limamp output to the clock edge at the clkbuf output that it launches, the first from half a UI after
it, over the data edges from the 8th bit on. Each bit owns the clock edges from half a UI before to half a UI
after its settled place, and it is good when it owns exactly one edge and that edge lies within 0.25 UI of the
settled place. The first good bit is the first bit from which every simulated bit is good. Added and lost
edges are counted over every bit. The first edge's d is the delay from the first data edge to the first clock
edge from half a UI before its settled place, less the whole UIs of the settled delay, so a settled edge reads
as gvco_ddj's d and a lost first edge reads about a UI more. The runt is the lowest pulse of the ring output
(clkp less clkn) between two zero crossings that begins within 4 UI of the first data edge, as a share of the
ring's idle swing, so a clean ring reads about 1. A first good bit above 8 is a design fault.

Each corner is run by ``signoff sim signoff/pathgate.toml phase_sweep --corner CORNER``, which keeps a record
in build/phase_sweep/ with the commit that it ran on. The corners ran on different commits, given in the
table.

Corners
-------

Phases are in 1/128 of the idle period. Added and lost edges are the most at any phase.

======= ======= === ====== ============================ ===== ==== ================================= ===================== ============ ==========
Corner  Commit  Dac Phases Worst first good bit (phase) Added Lost Smallest first-edge d, UI (phase) Smallest runt (phase) CPU a run, s Longest, s
======= ======= === ====== ============================ ===== ==== ================================= ===================== ============ ==========
typical 324293a 30  44     4 (60)                       1     1    -0.181 (4)                        0.000 (124)           51           61
slow    64ee758 20  41     11 (3)                       0     1    0.037 (11)                        0.004 (5)             57           70
fast    324293a 52  44     never (47)                   1     2    -0.289 (50)                       0.008 (45)            56           68
cold    324293a 33  41     11 (121)                     1     1    -0.140 (2)                        0.029 (125)           48           57
======= ======= === ====== ============================ ===== ==== ================================= ===================== ============ ==========

Typical corner
--------------

Idle period 124.91 ps, refined around phase 124 (smallest runt) and phase 60 (latest first good bit). Total CPU 37.5 minutes.

===== ========= ============== ===== ==== ================ ================= ===== =========== ======
Phase Delay, ps First good bit Added Lost First-edge d, UI Settled delay, UI Runt  Runt at, UI CPU, s
===== ========= ============== ===== ==== ================ ================= ===== =========== ======
0     0.00      3              0     1    0.893            1.204             0.027 0.39        49
4     3.90      2              0     0    -0.181           1.204             0.202 0.25        50
8     7.81      2              0     0    -0.053           1.204             0.384 0.18        49
12    11.71     1              0     0    0.018            1.204             0.548 0.11        48
16    15.61     1              0     0    0.073            1.204             0.686 0.05        50
20    19.52     1              0     0    0.120            1.204             0.804 -0.01       53
24    23.42     1              0     0    0.163            1.204             0.904 -0.07       51
28    27.32     1              0     0    0.198            1.204             0.966 2.86        50
32    31.23     1              0     0    0.222            1.204             0.943 0.87        51
36    35.13     1              0     0    0.236            1.204             0.927 0.89        50
40    39.04     1              0     0    0.236            1.204             0.928 0.89        50
44    42.94     1              0     0    0.217            1.204             0.953 0.87        50
48    46.84     1              0     0    0.172            1.204             0.970 2.85        51
52    50.75     1              0     0    0.097            1.204             0.972 2.85        51
56    54.65     1              0     0    0.000            1.204             0.954 2.87        50
57    55.63     1              0     0    -0.025           1.204             0.920 0.63        52
58    56.60     2              0     0    -0.048           1.204             0.817 0.60        51
59    57.58     3              0     0    -0.066           1.204             0.728 0.58        51
60    58.55     4              0     0    -0.077           1.204             0.263 2.16        49
61    59.53     3              1     0    -0.066           1.187             0.324 0.56        52
62    60.50     2              0     1    0.971            1.189             0.048 0.55        52
63    61.48     3              0     1    0.891            1.189             0.859 1.55        52
64    62.46     3              0     1    0.909            1.189             0.027 0.39        51
68    66.36     2              0     1    1.113            1.189             0.202 0.25        51
72    70.26     2              0     0    -0.069           1.189             0.385 0.18        52
76    74.17     1              0     0    0.003            1.189             0.548 0.11        49
80    78.07     1              0     0    0.058            1.189             0.686 0.05        50
84    81.97     1              0     0    0.104            1.190             0.804 -0.01       49
88    85.88     1              0     0    0.147            1.190             0.904 -0.07       49
92    89.78     1              0     0    0.183            1.190             0.966 2.86        50
96    93.69     1              0     0    0.207            1.190             0.943 0.87        50
100   97.59     1              0     0    0.221            1.190             0.927 0.89        49
104   101.49    1              0     0    0.221            1.190             0.928 0.89        48
108   105.40    1              0     0    0.202            1.190             0.953 0.87        47
112   109.30    1              0     0    0.157            1.190             0.970 2.85        50
116   113.20    1              0     0    0.082            1.190             0.972 2.85        49
120   117.11    1              0     0    -0.015           1.190             0.954 2.87        49
121   118.08    1              0     0    -0.040           1.190             0.919 0.63        61
122   119.06    2              0     0    -0.063           1.190             0.817 0.60        55
123   120.03    3              0     0    -0.082           1.190             0.727 0.58        59
124   121.01    4              0     0    -0.094           1.189             0.000 1.41        50
125   121.99    3              1     0    -0.086           1.201             0.323 0.56        55
126   122.96    2              0     1    0.955            1.204             0.048 0.55        61
127   123.94    3              0     1    0.875            1.204             0.859 1.55        56
===== ========= ============== ===== ==== ================ ================= ===== =========== ======

Slow corner
-----------

Idle period 124.80 ps, refined around phase 8 (smallest runt) and phase 4 (latest first good bit). Total CPU 39.2 minutes.

===== ========= ============== ===== ==== ================ ================= ===== =========== ======
Phase Delay, ps First good bit Added Lost First-edge d, UI Settled delay, UI Runt  Runt at, UI CPU, s
===== ========= ============== ===== ==== ================ ================= ===== =========== ======
0     0.00      1              0     0    0.184            1.312             0.519 0.73        56
1     0.98      1              0     0    0.200            1.312             0.380 0.73        52
2     1.95      1              0     0    0.244            1.312             0.225 0.74        51
3     2.93      11             0     0    0.416            1.304             0.058 0.81        50
4     3.90      2              0     1    1.099            1.325             0.273 1.68        58
5     4.88      2              0     1    1.112            1.325             0.004 0.50        56
6     5.85      2              0     1    1.131            1.325             0.044 0.39        57
7     6.83      2              0     1    1.154            1.325             0.088 0.34        57
8     7.80      2              0     1    1.176            1.325             0.132 0.31        55
9     8.78      2              0     1    1.197            1.325             0.177 0.28        54
10    9.75      2              0     1    1.216            1.325             0.223 0.26        54
11    10.73     2              0     0    0.037            1.325             0.268 0.24        52
12    11.70     2              0     0    0.070            1.325             0.312 0.22        57
16    15.60     1              0     0    0.150            1.325             0.483 0.15        55
20    19.50     1              0     0    0.204            1.325             0.638 0.09        55
24    23.40     1              0     0    0.250            1.325             0.771 0.03        54
28    27.30     1              0     0    0.287            1.325             0.882 -0.04       62
32    31.20     1              0     0    0.316            1.325             0.968 -0.10       59
36    35.10     1              0     0    0.334            1.325             0.959 0.89        58
40    39.00     1              0     0    0.342            1.325             0.950 0.89        59
44    42.90     1              0     0    0.338            1.325             0.953 0.89        57
48    46.80     1              0     0    0.321            1.325             0.965 0.87        55
52    50.70     1              0     0    0.291            1.325             0.971 2.88        52
56    54.60     1              0     0    0.250            1.325             0.970 2.88        53
60    58.50     1              0     0    0.209            1.325             0.867 0.76        51
64    62.40     1              0     0    0.202            1.325             0.517 0.73        59
68    66.30     2              0     1    1.138            1.312             0.278 1.68        59
72    70.20     2              0     1    1.191            1.312             0.132 0.31        60
76    74.10     2              0     0    0.044            1.312             0.312 0.22        55
80    78.00     1              0     0    0.134            1.312             0.483 0.15        54
84    81.90     1              0     0    0.191            1.312             0.638 0.09        55
88    85.80     1              0     0    0.236            1.312             0.772 0.02        70
92    89.70     1              0     0    0.274            1.312             0.883 -0.04       62
96    93.60     1              0     0    0.303            1.312             0.969 -0.10       64
100   97.50     1              0     0    0.321            1.312             0.959 0.89        65
104   101.40    1              0     0    0.328            1.312             0.950 0.89        61
108   105.30    1              0     0    0.324            1.312             0.953 0.89        69
112   109.20    1              0     0    0.308            1.312             0.966 0.87        66
116   113.10    1              0     0    0.278            1.312             0.971 2.88        59
120   117.00    1              0     0    0.237            1.312             0.970 2.88        66
124   120.90    1              0     0    0.194            1.312             0.866 0.76        55
===== ========= ============== ===== ==== ================ ================= ===== =========== ======

Fast corner
-----------

Idle period 124.62 ps, refined around phase 48 (smallest runt) and phase 40 (latest first good bit). Total CPU 41.0 minutes.

===== ========= ============== ===== ==== ================ ================= ===== =========== ======
Phase Delay, ps First good bit Added Lost First-edge d, UI Settled delay, UI Runt  Runt at, UI CPU, s
===== ========= ============== ===== ==== ================ ================= ===== =========== ======
0     0.00      1              0     0    -0.003           1.111             0.748 0.01        51
4     3.89      1              0     0    0.038            1.111             0.847 -0.05       58
8     7.79      1              0     0    0.077            1.111             0.933 -0.11       53
12    11.68     1              0     0    0.110            1.111             0.968 2.84        52
16    15.58     1              0     0    0.136            1.111             0.940 0.86        57
20    19.47     1              0     0    0.161            1.111             0.911 0.89        56
24    23.37     1              0     0    0.172            1.111             0.899 0.90        55
28    27.26     1              0     0    0.152            1.111             0.925 0.88        62
32    31.16     1              0     0    0.092            1.111             0.972 2.83        57
36    35.05     1              0     0    -0.012           1.111             0.982 1.85        57
37    36.02     1              0     0    -0.045           1.111             0.981 1.85        57
38    37.00     1              0     0    -0.082           1.111             0.974 2.83        58
39    37.97     1              0     0    -0.121           1.111             0.951 2.85        55
40    38.95     2              0     0    -0.161           1.111             0.889 0.57        53
41    39.92     4              1     0    -0.198           1.096             0.507 2.45        64
42    40.89     4              1     1    -0.231           1.111             0.103 2.42        57
43    41.87     2              1     0    -0.257           1.096             0.536 1.07        63
44    42.84     2              1     0    -0.255           1.095             0.236 0.45        52
45    43.81     4              1     1    0.717            1.111             0.008 0.43        58
46    44.79     3              1     1    0.691            1.106             0.025 0.35        56
47    45.76     never          1     2    1.777            0.822             0.065 0.31        54
48    46.73     2              0     1    0.882            1.095             0.110 0.28        53
49    47.71     2              0     1    0.966            1.095             0.158 0.26        54
50    48.68     2              0     0    -0.289           1.095             0.207 0.24        53
51    49.65     2              0     0    -0.249           1.095             0.257 0.22        53
52    50.63     2              0     0    -0.219           1.095             0.306 0.20        46
56    54.52     1              0     0    -0.131           1.095             0.486 0.14        47
60    58.42     1              0     0    -0.069           1.095             0.631 0.08        47
64    62.31     1              0     0    -0.020           1.095             0.748 0.01        47
68    66.21     1              0     0    0.021            1.096             0.847 -0.05       47
72    70.10     1              0     0    0.060            1.096             0.933 -0.11       47
76    74.00     1              0     0    0.093            1.096             0.968 2.84        63
80    77.89     1              0     0    0.120            1.096             0.940 0.86        62
84    81.78     1              0     0    0.145            1.096             0.910 0.89        60
88    85.68     1              0     0    0.155            1.096             0.899 0.90        65
92    89.57     1              0     0    0.135            1.096             0.926 0.88        66
96    93.47     1              0     0    0.075            1.096             0.972 2.83        68
100   97.36     1              0     0    -0.029           1.096             0.982 1.85        63
104   101.26    2              0     0    -0.178           1.096             0.881 0.56        64
108   105.15    2              1     0    -0.274           1.111             0.227 0.45        58
112   109.05    2              0     1    0.868            1.111             0.112 0.28        55
116   112.94    2              0     0    -0.202           1.111             0.307 0.20        54
120   116.84    1              0     0    -0.114           1.111             0.487 0.14        52
124   120.73    1              0     0    -0.052           1.111             0.632 0.08        49
===== ========= ============== ===== ==== ================ ================= ===== =========== ======

Cold corner
-----------

Idle period 124.85 ps, refined around phase 124 (smallest runt) and phase 0 (latest first good bit). Total CPU 32.5 minutes.

===== ========= ============== ===== ==== ================ ================= ===== =========== ======
Phase Delay, ps First good bit Added Lost First-edge d, UI Settled delay, UI Runt  Runt at, UI CPU, s
===== ========= ============== ===== ==== ================ ================= ===== =========== ======
0     0.00      2              0     1    1.106            1.245             0.143 0.29        47
1     0.98      2              0     1    1.143            1.245             0.188 0.26        57
2     1.95      2              0     0    -0.140           1.245             0.234 0.24        56
3     2.93      2              0     0    -0.094           1.245             0.280 0.23        52
4     3.90      2              0     0    -0.063           1.245             0.326 0.21        45
8     7.80      1              0     0    0.024            1.245             0.499 0.14        45
12    11.71     1              0     0    0.085            1.245             0.643 0.08        45
16    15.61     1              0     0    0.134            1.245             0.763 0.02        43
20    19.51     1              0     0    0.179            1.245             0.866 -0.04       43
24    23.41     1              0     0    0.222            1.245             0.955 -0.10       44
28    27.31     1              0     0    0.253            1.245             0.954 0.87        45
32    31.21     1              0     0    0.274            1.245             0.930 0.89        44
36    35.12     1              0     0    0.284            1.245             0.919 0.90        45
40    39.02     1              0     0    0.276            1.245             0.930 0.89        45
44    42.92     1              0     0    0.244            1.245             0.967 2.86        46
48    46.82     1              0     0    0.178            1.245             0.973 2.86        45
52    50.72     1              0     0    0.082            1.245             0.971 2.86        45
56    54.62     2              0     0    -0.027           1.245             0.826 0.59        44
60    58.53     2              0     1    1.080            1.229             0.037 0.49        45
64    62.43     2              0     1    1.123            1.229             0.143 0.29        48
68    66.33     2              0     0    -0.083           1.229             0.326 0.21        47
72    70.23     1              0     0    0.008            1.229             0.499 0.14        49
76    74.13     1              0     0    0.069            1.229             0.643 0.08        45
80    78.03     1              0     0    0.117            1.229             0.763 0.02        46
84    81.94     1              0     0    0.162            1.229             0.866 -0.04       47
88    85.84     1              0     0    0.205            1.229             0.955 -0.10       48
92    89.74     1              0     0    0.236            1.229             0.954 0.87        47
96    93.64     1              0     0    0.257            1.229             0.930 0.89        48
100   97.54     1              0     0    0.267            1.229             0.919 0.90        48
104   101.44    1              0     0    0.260            1.229             0.930 0.89        48
108   105.35    1              0     0    0.227            1.229             0.967 2.86        46
112   109.25    1              0     0    0.161            1.229             0.973 2.86        46
116   113.15    1              0     0    0.066            1.229             0.971 2.86        48
120   117.05    2              0     0    -0.044           1.229             0.826 0.59        50
121   118.03    11             0     1    -0.066           1.209             0.077 2.30        53
122   119.00    3              0     1    -0.080           1.245             0.185 1.20        52
123   119.98    2              1     0    -0.070           1.245             0.254 0.53        50
124   120.95    2              0     1    1.062            1.245             0.037 0.49        48
125   121.93    2              0     1    0.987            1.245             0.029 0.41        50
126   122.90    2              0     1    1.012            1.245             0.061 0.35        53
127   123.88    2              0     1    1.061            1.245             0.101 0.32        52
===== ========= ============== ===== ==== ================ ================= ===== =========== ======
