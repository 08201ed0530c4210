divider and park switch at a held VOUT, for the model
.param vheld=2.4 tstep=0.5u tcharge=80u

vdd vdd 0 {vdd}
vref vref 0 0.6
vlow low 0 0

* running divider: a small current into the tap, then a fast VOUT step
vout vout 0 pwl(0 {vheld} {tcharge} {vheld} {tcharge+1n} {vheld+0.1})
xdiv vout on_b low tap 0 divider
xpark low vout vdd on_b 0 park_switch
xcmp tap vref low cmp vdd 0 comparator
itap 0 tap pwl(0 0 {tstep} 0 {tstep+1n} 10n)

* the whole-macro benches' load capacitor (bench/macro.spice), stepped with VOUT
vload cload 0 pwl(0 {vheld} {tcharge} {vheld} {tcharge+1n} {vheld+0.1})
xload cload 0 cap_cmim w=115.47e-6 l=115.47e-6 m=1

* parked output, held 50 mV above VDD
vparked parked 0 {vdd+0.05}
xparkp vdd parked vdd onbp 0 park_switch
xdivp parked onbp vdd tapp 0 divider

.ic v(xcmp.q)=0
.save v(vout) v(tap) i(vout) i(vparked) i(vload)
.tran 1n {tcharge+200n} 0 10n
.end
