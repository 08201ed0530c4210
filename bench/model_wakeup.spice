medboost wake-up from power-down, 10 uA load, for the model
.param iload=10u trelease=0.2u tstop=2.7u
.include macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut vdd 0 vout clk vref pd ready medboost
.include parked.ic

vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.2n} 0)

.save v(vout) v(ready) v(pd) i(vdd) v(xdut.tap) v(xdut.cmp) v(xdut.strobe) v(xdut.p1) v(clk)
.tran {tmax} {tstop} 0 {tmax}
.end
