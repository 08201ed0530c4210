Mismatch samples at the extreme corners
=======================================

The row regulation_mismatch judges the 1 us average of VOUT (vavg_v) over 30 fixed-seed
mismatch samples at tt and 10 uA. The same samples are run here at slow_cold and fast_hot, outside
CI. This file is written by scripts/mismatch_corners.py (``make mismatch_corners``) from the figure
that each sample's measurement printed. A sample without a figure is listed with the reason and
left out of the statistics, and the script then fails. Sigma is the sample standard deviation.

=========  =======  ==============  ========  ==========  ==================  ==================  =========  ============
corner     samples  without figure  mean (V)  sigma (mV)  mean - 3 sigma (V)  mean + 3 sigma (V)  least (V)  greatest (V)
=========  =======  ==============  ========  ==========  ==================  ==================  =========  ============
slow_cold  0        30              none      none        none                none                none       none
fast_hot   30       0               2.4069    17.1        2.3555              2.4583              2.3663     2.4506
=========  =======  ==============  ========  ==========  ==================  ==================  =========  ============

Samples
-------

Each corner's samples come from one run:

- ``signoff sim signoff/medboost.toml regulation --corner slow_cold --at iload=1e-5 --samples 30``
- ``signoff sim signoff/medboost.toml regulation --corner fast_hot --at iload=1e-5 --samples 30``

Where a sample has no figure, its cell gives the reason.

======  ====================  ===================
sample  slow_cold vavg_v (V)  fast_hot vavg_v (V)
======  ====================  ===================
1       not run               2.3944
2       not run               2.4054
3       not run               2.4301
4       not run               2.3942
5       not run               2.4015
6       not run               2.3944
7       not run               2.4134
8       not run               2.4222
9       not run               2.4016
10      not run               2.4014
11      not run               2.4134
12      not run               2.4017
13      not run               2.3947
14      not run               2.4283
15      not run               2.3818
16      not run               2.4178
17      not run               2.3767
18      not run               2.3663
19      not run               2.3945
20      not run               2.4134
21      not run               2.4135
22      not run               2.4177
23      not run               2.4217
24      not run               2.4011
25      not run               2.4054
26      not run               2.4216
27      not run               2.4137
28      not run               2.4506
29      not run               2.3944
30      not run               2.4213
======  ====================  ===================
