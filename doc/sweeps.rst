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
tt         2.5e-6  2.4284  2.4211      2.4367      89.38    
tt         5e-6    2.4220  2.4220      2.4220      83.67    
tt         1e-5    2.4185  2.4185      2.4185      126.11   
tt         1.5e-5  2.4258  2.4258      2.4258      131.02   
tt         2e-5    2.4149  2.4149      2.4149      133.22   
slow_cold  2.5e-6  2.4139  2.4106      2.4170      65.28    
slow_cold  5e-6    2.4127  2.4127      2.4127      93.83    
slow_cold  1e-5    2.4052  2.4052      2.4052      78.12    
slow_cold  1.5e-5  2.3940  2.3940      2.3940      83.36    
slow_cold  2e-5    2.3916  2.3916      2.3916      70.16    
fast_hot   2.5e-6  2.4421  2.4332      2.4465      114.52   
fast_hot   5e-6    2.4347  2.4347      2.4347      107.13   
fast_hot   1e-5    2.4245  2.4245      2.4245      108.45   
fast_hot   1.5e-5  2.4192  2.4192      2.4192      114.92   
fast_hot   2e-5    2.4126  2.4126      2.4126      116.63   
=========  ======  ======  ==========  ==========  =========

Efficiency against load
-----------------------

``signoff sim signoff/medboost.toml efficiency --corner tt --at iload=5e-6,1e-5,2e-5``

======  =====  =======  =======
corner  iload  ivdd_ua  eta_pct
======  =====  =======  =======
tt      5e-6   28.7193  35.143 
tt      1e-5   51.6019  39.188 
tt      2e-5   95.7922  42.034 
======  =====  =======  =======

Wake-up against supply
----------------------

``signoff sim signoff/medboost.toml wakeup --corner tt --at vdd=1.08,1.2,1.32``

======  ====  =========  ============  =========
corner  vdd   t_wake_us  vout_ready_v  ripple_mv
======  ====  =========  ============  =========
tt      1.08  1.0260     2.4190        106.71   
tt      1.2   0.7510     2.4268        129.58   
tt      1.32  0.6005     2.4144        102.34   
======  ====  =========  ============  =========

Wake-up against temperature
---------------------------

``signoff sim signoff/medboost.toml wakeup --corner tt --at temp=0,27,85``

======  ====  =========  ============  =========
corner  temp  t_wake_us  vout_ready_v  ripple_mv
======  ====  =========  ============  =========
tt      0     0.7741     2.4287        135.64   
tt      27    0.7510     2.4268        129.58   
tt      85    0.7274     2.4143        93.03    
======  ====  =========  ============  =========

Power-down pulse length
-----------------------

``signoff sim signoff/medboost.toml pdpulse --corner fast_hot --at tpd=2e-9,5e-9,1e-8,2e-8,5e-8,1e-7,2e-7,5e-7``

========  ====  ========  =========  ========
corner    tpd   vpeak_v   t_back_us  vavg_v  
========  ====  ========  =========  ========
fast_hot  2e-9  2.4698    0.4823     2.4210  
fast_hot  5e-9  no value  no value   no value
fast_hot  1e-8  2.4695    0.4824     2.4208  
fast_hot  2e-8  2.4692    0.4824     2.4204  
fast_hot  5e-8  2.4683    0.4825     2.4195  
fast_hot  1e-7  2.4716    0.5043     2.4239  
fast_hot  2e-7  2.4712    0.5050     2.4238  
fast_hot  5e-7  2.4693    0.5045     2.4209  
========  ====  ========  =========  ========
