parasitic bipolars of the pump switches at the forward-bias limit

* Each rising flying node holds one pmos drain (p+ in the n-well on the stage output, a vertical
* pnp to the substrate) at vfwd_n. Each falling one holds its nmos drain and a body switch source
* (n+ in the isolated p-well, an npn to the isolation) at vfwd_p. The junctions are the kit's diodes
* with the areas and perimeters that sg13_hv gives at the schematic's sizes. The kit has no model
* of the npn, so the pnpMPA's current gain at vfwd_n stands in for both.
.param vfwd_n=0.4 vfwd_p=0.4

* wells at a stage node, taken as vdd
vwell well 0 {vdd}

* pmos drains, stages 1 and 2 at 80u/8 (15.2 um2, 83.0 um), stage 3 at 140u/14 (26.6 um2, 145.3 um)
vp anode_p well {vfwd_n}
xdp1 anode_p well dpantenna l=41.15u w=0.369u
xdp2 anode_p well dpantenna l=41.15u w=0.369u
xdp3 anode_p well dpantenna l=72.29u w=0.368u

* nmos drains at 32u/8 (6.08 um2, 35.0 um), body switch sources at 2u/1 (0.68 um2, 4.68 um)
vn well cathode_n {vfwd_p}
xdn1 well cathode_n dantenna l=17.17u w=0.354u
xdn2 well cathode_n dantenna l=17.17u w=0.354u
xdn3 well cathode_n dantenna l=17.17u w=0.354u
xdb1 well cathode_n dantenna l=2.0u w=0.34u
xdb2 well cathode_n dantenna l=2.0u w=0.34u
xdb3 well cathode_n dantenna l=2.0u w=0.34u

* reference gain, emitter-base at vfwd_n and the collector at the base, so that no collector
* leakage hides the small collector current of a cold run
vq emitter well {vfwd_n}
vqc collector well 0
xq collector well emitter pnpMPA

.op

* one rising and one falling node per stage, three stages, each held for the whole cycle
.control
run
let ipmos_pa = -i(vp) * 1e12
let inmos_pa = -i(vn) * 1e12
let idrain_pa = ipmos_pa + inmos_pa
let beta = i(vqc) / (-i(vq) - i(vqc))
let inject_na = idrain_pa * beta * 1e-3
print ipmos_pa inmos_pa idrain_pa beta inject_na
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
