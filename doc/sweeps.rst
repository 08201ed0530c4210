Transistor sweeps
=================

These sweeps run the whole macro on transistors, with the pump core extracted and the other blocks
from their schematics, outside CI. This file is written by scripts/sweeps.py (``make sweeps``) from
the figures that each run's measurement printed. 'no value' marks a run that stopped or printed
nothing, which stays in the table as a miss.

Regulated output against load
-----------------------------

``signoff sim signoff/medboost.toml regulation --corner tt,slow_cold,fast_hot --at iload=2.5e-6,5e-6,1e-5,1.5e-5,2e-5``

=========  ======  ======  ==========  ==========  =========
corner     iload   vavg_v  vavg_min_v  vavg_max_v  ripple_mv
=========  ======  ======  ==========  ==========  =========
tt         2.5e-6  2.4130  2.4051      2.4205      87.47    
tt         5e-6    2.4071  2.4071      2.4071      83.70    
tt         1e-5    2.3988  2.3988      2.3988      83.93    
tt         1.5e-5  2.3877  2.3877      2.3877      80.77    
tt         2e-5    2.3820  2.3820      2.3820      86.75    
slow_cold  2.5e-6  2.3985  2.3956      2.4017      59.68    
slow_cold  5e-6    2.3910  2.3910      2.3910      52.11    
slow_cold  1e-5    2.3819  2.3819      2.3819      54.99    
slow_cold  1.5e-5  2.3742  2.3742      2.3742      55.51    
slow_cold  2e-5    2.3697  2.3697      2.3697      56.33    
fast_hot   2.5e-6  2.4254  2.4176      2.4309      114.57   
fast_hot   5e-6    2.4150  2.4150      2.4150      102.70   
fast_hot   1e-5    2.4158  2.4158      2.4158      111.45   
fast_hot   1.5e-5  2.4086  2.4086      2.4086      112.12   
fast_hot   2e-5    2.4011  2.4011      2.4011      109.66   
=========  ======  ======  ==========  ==========  =========

Efficiency against load
-----------------------

``signoff sim signoff/medboost.toml efficiency --corner tt --at iload=5e-6,1e-5,2e-5``

======  =====  =======  =======
corner  iload  ivdd_ua  eta_pct
======  =====  =======  =======
tt      5e-6   29.4906  34.018 
tt      1e-5   52.0700  38.385 
tt      2e-5   95.4339  41.610 
======  =====  =======  =======

Wake-up against supply
----------------------

``signoff sim signoff/medboost.toml wakeup --corner tt --at vdd=1.08,1.2,1.32``

======  ====  =========  ============  =========
corner  vdd   t_wake_us  vout_ready_v  ripple_mv
======  ====  =========  ============  =========
tt      1.08  1.0254     2.3835        68.84    
tt      1.2   0.7502     2.3905        85.73    
tt      1.32  0.5997     2.3996        100.99   
======  ====  =========  ============  =========

Wake-up against temperature
---------------------------

``signoff sim signoff/medboost.toml wakeup --corner tt --at temp=0,27,85``

======  ====  =========  ============  =========
corner  temp  t_wake_us  vout_ready_v  ripple_mv
======  ====  =========  ============  =========
tt      0     0.7517     2.3887        83.09    
tt      27    0.7502     2.3905        85.73    
tt      85    0.7263     2.3962        89.44    
======  ====  =========  ============  =========

Power-down pulse length
-----------------------

``signoff sim signoff/medboost.toml pdpulse --corner fast_hot --at tpd=2e-9,5e-9,1e-8,2e-8,5e-8,1e-7,2e-7,5e-7``

========  ====  =======  =========  ======
corner    tpd   vpeak_v  t_back_us  vavg_v
========  ====  =======  =========  ======
fast_hot  2e-9  2.4544   0.5046     2.4048
fast_hot  5e-9  2.4537   0.5546     2.4035
fast_hot  1e-8  2.4571   0.5546     2.4060
fast_hot  2e-8  2.4569   0.5546     2.4059
fast_hot  5e-8  2.4548   0.5317     2.4055
fast_hot  1e-7  2.4537   0.5318     2.4044
fast_hot  2e-7  2.4539   0.5319     2.4049
fast_hot  5e-7  2.4546   0.5547     2.4059
========  ====  =======  =========  ======
