# Bias: start-up of the replica cascode biases

The cascode gates vbpc and vbnc now come from replicas of the source stacks, each fed by a current that follows the unit current: vbpc's stack sinks into three fingers of an N coarse source at vbn, and vbnc's is fed by three fingers of a P coarse source at vbp.

An operating point found by ngspice's transient method from rest (dac_linearity's starting point, typical corner, schematic) settled with the reference current at zero: feedback at 0 V, vbp at 0 V, vbpc at 1.78 V and vbnc at 1.8 V. vbpc's sink follows vbn, vbn comes from the P replica, and the replica only conducts once its cascodes, on vbpc, are on. With vbpc at vdd every one of these currents is zero, and the kick on vbp alone cannot leave that state, because the cascodes block every P copy.

The kick node now also pulls vbpc down, through a second device like the one on vbp. The same transient from rest then settled at the same point as gmin stepping (vbp 0.7179 V, vbpc 1.0886 V at typical), and it did so at all five corners.
