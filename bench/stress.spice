medboost stress: no-load wake-up, regulation, power-down entry and pd pulses of 0.5, 2 and 10 us
.param iload=0
.include macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut vdd 0 vout clk vref pd ready medboost
.include parked.ic

* released at 0.5 us, then pulses from regulation at 2.5, 4.5 and 8 us; each release wakes the
* output from VDD, so 1.5 us after it covers the overshoot
vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0
+ 2.5u 0 2.5002u {vdd} 3u {vdd} 3.0002u 0
+ 4.5u 0 4.5002u {vdd} 6.5u {vdd} 6.5002u 0
+ 8u 0 8.0002u {vdd} 18u {vdd} 18.0002u 0)

.tran {tmax} 19.5u 0 {tmax}
.end
