parasitic bipolars of the pump switches at the forward-bias limit

* Each flying node carries one pmos drain (p+ in the n-well on the stage output, a vertical pnp
* to the substrate) and one nmos drain (n+ in the isolated p-well, an npn to the isolation). The
* drains are the kit's junction diodes with the areas and perimeters that sg13_hv gives at
* w/ng = 40u/4 and 16u/4, held at vfwd. The kit has no model of the npn, so the pnpMPA's current
* gain at the same bias stands in for both.
.param vfwd=0.4

* wells at a stage node, taken as vdd
vwell well 0 {vdd}

* pmos drain, 7.6 um2 and 41.5 um
vp anode_p well {vfwd}
xdp anode_p well dpantenna l=20.38u w=0.373u

* nmos drain, 3.04 um2 and 17.5 um
vn well cathode_n {vfwd}
xdn well cathode_n dantenna l=8.40u w=0.362u

* reference gain, emitter-base at vfwd and the collector at the base, so that no collector
* leakage hides the small collector current of a cold run
vq emitter well {vfwd}
vqc collector well 0
xq collector well emitter pnpMPA

.op

* one rising and one falling node per stage, three stages, each held at vfwd for the whole cycle
.control
run
let idrain_pa = (-i(vp) - i(vn)) * 1e12
let beta = i(vqc) / (-i(vq) - i(vqc))
let inject_na = 3 * idrain_pa * beta * 1e-3
print idrain_pa beta inject_na
.endc
.end
