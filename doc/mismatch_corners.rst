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
slow_cold  30       0               2.3782    16.3        2.3294              2.4270              2.3368     2.4103
fast_hot   30       0               2.4088    16.6        2.3591              2.4585              2.3708     2.4526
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
1       2.3642                2.3956
2       2.3854                2.4035
3       2.4020                2.4272
4       2.3814                2.4021
5       2.3797                2.4035
6       2.3550                2.3955
7       2.3829                2.4177
8       2.3974                2.4191
9       2.3869                2.4036
10      2.3722                2.4035
11      2.3706                2.4113
12      2.3726                2.4035
13      2.3673                2.3956
14      2.3911                2.4254
15      2.3591                2.3873
16      2.3897                2.4190
17      2.3511                2.3793
18      2.3368                2.3708
19      2.3718                2.3957
20      2.3844                2.4195
21      2.3903                2.4178
22      2.3885                2.4196
23      2.3970                2.4254
24      2.3662                2.4020
25      2.3723                2.4036
26      2.3951                2.4255
27      2.3796                2.4180
28      2.4103                2.4526
29      2.3619                2.3956
30      2.3843                2.4253
======  ====================  ===================
