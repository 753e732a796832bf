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
in build/phase_sweep/ with the commit that it ran on. Every corner below ran on commit 867f28d.

Corners
-------

Phases are in 1/128 of the idle period. Added and lost edges are the most at any phase.

======= ======= === ====== ============================ ===== ==== ================================= ===================== ============ ==========
Corner  Commit  Dac Phases Worst first good bit (phase) Added Lost Smallest first-edge d, UI (phase) Smallest runt (phase) CPU a run, s Longest, s
======= ======= === ====== ============================ ===== ==== ================================= ===================== ============ ==========
typical 867f28d 30  44     4 (60)                       1     1    -0.182 (4)                        0.027 (0)             141          156
slow    867f28d 20  41     11 (3)                       0     1    0.037 (11)                        0.004 (5)             142          153
fast    867f28d 52  44     4 (47)                       1     1    -0.322 (50)                       0.010 (46)            152          176
cold    867f28d 33  41     4 (121)                      1     1    -0.145 (2)                        0.027 (125)           156          185
======= ======= === ====== ============================ ===== ==== ================================= ===================== ============ ==========

Typical corner
--------------

Idle period 124.92 ps, refined around phase 0 (smallest runt) and phase 60 (latest first good bit). Total CPU 103.4 minutes.

===== ========= ============== ===== ==== ================ ================= ===== =========== ======
Phase Delay, ps First good bit Added Lost First-edge d, UI Settled delay, UI Runt  Runt at, UI CPU, s
===== ========= ============== ===== ==== ================ ================= ===== =========== ======
0     0.00      3              0     1    0.892            1.204             0.027 0.39        89
1     0.98      2              0     1    0.950            1.202             0.066 0.33        142
2     1.95      2              0     1    1.010            1.204             0.110 0.30        148
3     2.93      2              0     1    1.060            1.204             0.155 0.27        147
4     3.90      2              0     0    -0.182           1.204             0.201 0.25        128
8     7.81      2              0     0    -0.053           1.204             0.383 0.18        135
12    11.71     1              0     0    0.018            1.204             0.547 0.11        126
16    15.62     1              0     0    0.073            1.204             0.686 0.05        134
20    19.52     1              0     0    0.119            1.204             0.803 -0.01       136
24    23.42     1              0     0    0.163            1.204             0.903 -0.07       130
28    27.33     1              0     0    0.198            1.204             0.965 2.86        131
32    31.23     1              0     0    0.222            1.204             0.943 0.87        129
36    35.13     1              0     0    0.236            1.204             0.927 0.89        148
40    39.04     1              0     0    0.236            1.204             0.928 0.89        147
44    42.94     1              0     0    0.217            1.204             0.953 0.87        140
48    46.85     1              0     0    0.172            1.204             0.970 2.85        155
52    50.75     1              0     0    0.097            1.204             0.972 2.85        142
56    54.65     1              0     0    0.001            1.204             0.954 2.87        139
57    55.63     1              0     0    -0.024           1.204             0.923 0.63        146
58    56.61     2              0     0    -0.047           1.204             0.818 0.61        147
59    57.58     3              0     0    -0.066           1.204             0.730 0.59        150
60    58.56     4              0     0    -0.077           1.204             0.265 2.15        150
61    59.53     3              1     0    -0.067           1.187             0.330 0.56        147
62    60.51     2              0     1    0.971            1.189             0.052 0.55        145
63    61.49     3              0     1    0.891            1.189             0.862 1.55        133
64    62.46     3              0     1    0.908            1.189             0.027 0.39        152
68    66.37     2              0     1    1.113            1.189             0.201 0.25        154
72    70.27     2              0     0    -0.069           1.189             0.384 0.18        155
76    74.17     1              0     0    0.003            1.189             0.547 0.11        155
80    78.08     1              0     0    0.058            1.189             0.686 0.05        155
84    81.98     1              0     0    0.104            1.189             0.803 -0.01       153
88    85.88     1              0     0    0.147            1.190             0.904 -0.07       151
92    89.79     1              0     0    0.183            1.190             0.965 2.86        151
96    93.69     1              0     0    0.207            1.190             0.943 0.87        156
100   97.60     1              0     0    0.221            1.190             0.927 0.89        132
104   101.50    1              0     0    0.221            1.190             0.928 0.89        137
108   105.40    1              0     0    0.202            1.190             0.953 0.87        136
112   109.31    1              0     0    0.157            1.190             0.970 2.85        136
116   113.21    1              0     0    0.082            1.190             0.972 2.85        134
120   117.12    1              0     0    -0.015           1.190             0.954 2.87        134
124   121.02    4              0     0    -0.094           1.189             0.265 2.15        132
125   121.99    3              1     0    -0.087           1.202             0.328 0.56        140
126   122.97    2              0     1    0.955            1.204             0.051 0.55        137
127   123.95    3              0     1    0.875            1.204             0.860 1.55        138
===== ========= ============== ===== ==== ================ ================= ===== =========== ======

Slow corner
-----------

Idle period 124.80 ps, refined around phase 8 (smallest runt) and phase 4 (latest first good bit). Total CPU 97.2 minutes.

===== ========= ============== ===== ==== ================ ================= ===== =========== ======
Phase Delay, ps First good bit Added Lost First-edge d, UI Settled delay, UI Runt  Runt at, UI CPU, s
===== ========= ============== ===== ==== ================ ================= ===== =========== ======
0     0.00      1              0     0    0.184            1.312             0.519 0.73        111
1     0.98      1              0     0    0.200            1.312             0.380 0.73        137
2     1.95      1              0     0    0.244            1.312             0.225 0.74        141
3     2.93      11             0     0    0.416            1.304             0.058 0.81        142
4     3.90      2              0     1    1.099            1.325             0.273 1.68        144
5     4.88      2              0     1    1.112            1.325             0.004 0.50        138
6     5.85      2              0     1    1.131            1.325             0.044 0.39        141
7     6.83      2              0     1    1.154            1.325             0.088 0.34        138
8     7.80      2              0     1    1.176            1.325             0.132 0.31        143
9     8.78      2              0     1    1.197            1.325             0.177 0.28        140
10    9.75      2              0     1    1.216            1.325             0.223 0.26        140
11    10.73     2              0     0    0.037            1.325             0.268 0.24        104
12    11.70     2              0     0    0.070            1.325             0.312 0.22        149
16    15.60     1              0     0    0.150            1.325             0.483 0.15        153
20    19.50     1              0     0    0.204            1.325             0.638 0.09        149
24    23.40     1              0     0    0.250            1.325             0.771 0.03        145
28    27.30     1              0     0    0.287            1.325             0.882 -0.04       148
32    31.20     1              0     0    0.316            1.325             0.968 -0.10       150
36    35.10     1              0     0    0.334            1.325             0.959 0.89        147
40    39.00     1              0     0    0.342            1.325             0.950 0.89        151
44    42.90     1              0     0    0.338            1.325             0.953 0.89        147
48    46.80     1              0     0    0.321            1.325             0.965 0.87        144
52    50.70     1              0     0    0.291            1.325             0.971 2.88        148
56    54.60     1              0     0    0.250            1.325             0.970 2.88        146
60    58.50     1              0     0    0.209            1.325             0.867 0.76        150
64    62.40     1              0     0    0.202            1.325             0.517 0.73        147
68    66.30     2              0     1    1.138            1.312             0.278 1.68        146
72    70.20     2              0     1    1.191            1.312             0.132 0.31        144
76    74.10     2              0     0    0.044            1.312             0.312 0.22        148
80    78.00     1              0     0    0.134            1.312             0.483 0.15        142
84    81.90     1              0     0    0.191            1.312             0.638 0.09        146
88    85.80     1              0     0    0.236            1.312             0.772 0.02        149
92    89.70     1              0     0    0.274            1.312             0.883 -0.04       145
96    93.60     1              0     0    0.303            1.312             0.969 -0.10       147
100   97.50     1              0     0    0.321            1.312             0.959 0.89        135
104   101.40    1              0     0    0.328            1.312             0.950 0.89        145
108   105.30    1              0     0    0.324            1.312             0.953 0.89        141
112   109.20    1              0     0    0.308            1.312             0.966 0.87        140
116   113.10    1              0     0    0.278            1.312             0.971 2.88        138
120   117.00    1              0     0    0.237            1.312             0.970 2.88        138
124   120.90    1              0     0    0.194            1.312             0.866 0.76        134
===== ========= ============== ===== ==== ================ ================= ===== =========== ======

Fast corner
-----------

Idle period 124.68 ps, refined around phase 48 (smallest runt) and phase 112 (latest first good bit). Total CPU 111.3 minutes.

===== ========= ============== ===== ==== ================ ================= ===== =========== ======
Phase Delay, ps First good bit Added Lost First-edge d, UI Settled delay, UI Runt  Runt at, UI CPU, s
===== ========= ============== ===== ==== ================ ================= ===== =========== ======
0     0.00      1              0     0    -0.010           1.111             0.733 0.02        105
4     3.90      1              0     0    0.032            1.111             0.833 -0.04       164
8     7.79      1              0     0    0.072            1.111             0.921 -0.10       160
12    11.69     1              0     0    0.106            1.111             0.967 2.84        158
16    15.59     1              0     0    0.132            1.111             0.943 0.86        152
20    19.48     1              0     0    0.158            1.111             0.913 0.88        158
24    23.38     1              0     0    0.171            1.111             0.897 0.90        172
28    27.27     1              0     0    0.156            1.111             0.918 0.88        168
32    31.17     1              0     0    0.102            1.111             0.970 2.83        153
36    35.07     1              0     0    0.004            1.111             0.980 2.82        152
40    38.96     2              0     0    -0.141           1.111             0.929 2.87        156
44    42.86     2              1     0    -0.263           1.096             0.459 0.46        156
45    43.83     2              0     1    1.014            1.095             0.055 0.45        157
46    44.81     3              1     1    0.679            1.111             0.010 0.39        163
47    45.78     4              1     1    0.726            1.111             0.044 0.33        154
48    46.76     2              0     1    0.830            1.090             0.087 0.29        172
49    47.73     2              0     1    0.926            1.095             0.134 0.27        147
50    48.70     2              0     0    -0.322           1.095             0.182 0.25        155
51    49.68     2              0     0    -0.267           1.095             0.231 0.23        157
52    50.65     2              0     0    -0.234           1.095             0.281 0.21        157
56    54.55     1              0     0    -0.141           1.095             0.465 0.15        169
60    58.45     1              0     0    -0.076           1.095             0.614 0.08        155
64    62.34     1              0     0    -0.026           1.095             0.734 0.02        157
68    66.24     1              0     0    0.016            1.096             0.834 -0.04       176
72    70.14     1              0     0    0.055            1.096             0.922 -0.10       168
76    74.03     1              0     0    0.089            1.096             0.967 2.84        134
80    77.93     1              0     0    0.116            1.096             0.943 0.86        160
84    81.82     1              0     0    0.142            1.096             0.913 0.88        149
88    85.72     1              0     0    0.155            1.096             0.897 0.90        164
92    89.62     1              0     0    0.139            1.096             0.919 0.88        154
96    93.51     1              0     0    0.084            1.096             0.970 2.83        157
100   97.41     1              0     0    -0.015           1.096             0.980 2.82        140
104   101.31    2              0     0    -0.161           1.096             0.926 2.87        144
108   105.20    2              1     0    -0.281           1.111             0.426 0.46        145
109   106.18    2              0     1    0.949            1.111             0.040 0.44        160
110   107.15    3              1     1    0.662            1.096             0.013 0.38        153
111   108.12    4              1     1    0.717            1.096             0.048 0.32        128
112   109.10    3              0     1    0.822            1.108             0.092 0.29        143
113   110.07    2              0     1    0.917            1.111             0.138 0.26        128
114   111.05    2              0     0    -0.283           1.111             0.187 0.24        126
115   112.02    2              0     0    -0.245           1.111             0.236 0.23        132
116   113.00    2              0     0    -0.214           1.111             0.286 0.21        141
120   116.89    1              0     0    -0.122           1.111             0.469 0.15        145
124   120.79    1              0     0    -0.058           1.111             0.617 0.08        138
===== ========= ============== ===== ==== ================ ================= ===== =========== ======

Cold corner
-----------

Idle period 124.87 ps, refined around phase 124 (smallest runt) and phase 0 (latest first good bit). Total CPU 106.6 minutes.

===== ========= ============== ===== ==== ================ ================= ===== =========== ======
Phase Delay, ps First good bit Added Lost First-edge d, UI Settled delay, UI Runt  Runt at, UI CPU, s
===== ========= ============== ===== ==== ================ ================= ===== =========== ======
0     0.00      2              0     1    1.102            1.245             0.140 0.29        131
1     0.98      2              0     1    1.140            1.245             0.184 0.27        136
2     1.95      2              0     0    -0.145           1.245             0.230 0.25        137
3     2.93      2              0     0    -0.098           1.245             0.276 0.23        135
4     3.90      2              0     0    -0.065           1.245             0.322 0.21        178
8     7.80      1              0     0    0.023            1.245             0.495 0.15        172
12    11.71     1              0     0    0.084            1.245             0.640 0.08        157
16    15.61     1              0     0    0.133            1.245             0.760 0.02        185
20    19.51     1              0     0    0.178            1.245             0.864 -0.04       157
24    23.41     1              0     0    0.222            1.245             0.953 -0.10       177
28    27.31     1              0     0    0.253            1.245             0.954 0.87        166
32    31.22     1              0     0    0.274            1.245             0.930 0.89        175
36    35.12     1              0     0    0.284            1.245             0.918 0.90        174
40    39.02     1              0     0    0.277            1.245             0.930 0.89        164
44    42.92     1              0     0    0.245            1.245             0.966 2.86        168
48    46.83     1              0     0    0.179            1.245             0.973 2.86        180
52    50.73     1              0     0    0.085            1.245             0.971 2.86        165
56    54.63     2              0     0    -0.025           1.245             0.831 0.59        167
60    58.53     2              0     1    1.086            1.229             0.043 0.50        169
64    62.43     2              0     1    1.120            1.229             0.140 0.29        162
68    66.34     2              0     0    -0.086           1.229             0.323 0.21        172
72    70.24     1              0     0    0.006            1.229             0.495 0.14        149
76    74.14     1              0     0    0.068            1.229             0.640 0.08        158
80    78.04     1              0     0    0.116            1.229             0.761 0.02        155
84    81.94     1              0     0    0.161            1.229             0.864 -0.04       156
88    85.85     1              0     0    0.205            1.229             0.953 -0.10       169
92    89.75     1              0     0    0.236            1.229             0.954 0.87        169
96    93.65     1              0     0    0.257            1.229             0.930 0.89        171
100   97.55     1              0     0    0.267            1.229             0.918 0.90        159
104   101.46    1              0     0    0.260            1.229             0.930 0.89        159
108   105.36    1              0     0    0.228            1.229             0.966 2.86        154
112   109.26    1              0     0    0.162            1.229             0.973 2.86        159
116   113.16    1              0     0    0.068            1.229             0.971 2.86        154
120   117.06    2              0     0    -0.042           1.229             0.831 0.59        140
121   118.04    4              0     1    -0.065           1.245             0.048 2.49        138
122   119.02    4              0     1    -0.080           1.245             0.156 1.22        135
123   119.99    2              1     0    -0.073           1.245             0.277 0.53        136
124   120.97    2              0     1    1.068            1.245             0.043 0.50        137
125   121.94    2              0     1    0.988            1.245             0.027 0.42        136
126   122.92    2              0     1    1.009            1.245             0.058 0.36        138
127   123.89    2              0     1    1.057            1.245             0.097 0.32        93
===== ========= ============== ===== ==== ================ ================= ===== =========== ======
