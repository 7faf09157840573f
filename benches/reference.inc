* reference from 10 ohm, 1.2 V unless a crossing run sets ref
.param ref=1.2
vref refsource 0 {ref}
rref refsource ref 10
