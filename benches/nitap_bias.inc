* ------------------------------------------------------------------------------
* nitap_bias.inc    references, dead-zone bias and CM_DC start value
* ------------------------------------------------------------------------------

* ==============================================================================
* Bench values
* ==============================================================================

* The dead-zone bias sets the weak-inversion current of the ring amplifier's
* output devices at balance, about 6 uA at tt, 2 uA at ss_cold and 5 uA at
* ff_hot, one pair at every corner.
.param dz    = {0.2 + 1.375*(vdd - 1.2) + 2.43*(vdd - 1.2)*(vdd - 1.2)}
* Converged CM_DC sits at the ring amplifier's balance point at the summing
* node, 0.541 V at tt in the pilot of the whole converter.
.param cmdc0 = {0.541 + 0.4*(vdd - 1.2)}

* ==============================================================================
* Sources
* ==============================================================================

* Reference buffers are represented by their output resistance.
vrefp  refp_s 0 0.8
vrefn  refn_s 0 0.4
vcm    cm_s   0 0.6
vdzp   dzp_s  0 {vdd/2 - dz}
vdzn   dzn_s  0 {vdd/2 + dz}
rrefp  refp_s refp 20
rrefn  refn_s refn 20
rcm    cm_s   cm   20
rdzp   dzp_s  dzp  1k
rdzn   dzn_s  dzn  1k
cdzp   dzp    0    1p
cdzn   dzn    0    1p
