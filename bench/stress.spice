medboost stress: no-load wake-up, regulation, power-down entry and pd pulses of 0.5, 2 and 10 us
.param iload=0
.include macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut vdd 0 vout clk vref pd ready medboost
.include parked.ic

* released at 0.5 us, then pulses from regulation at 3, 5.5 and 9.5 us
vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0
+ 3u 0 3.0002u {vdd} 3.5u {vdd} 3.5002u 0
+ 5.5u 0 5.5002u {vdd} 7.5u {vdd} 7.5002u 0
+ 9.5u 0 9.5002u {vdd} 19.5u {vdd} 19.5002u 0)

.tran 0.2n 21.5u 0 1n
.end
