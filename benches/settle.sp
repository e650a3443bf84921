* settled rungs of a loaded ladder
* the rung spans widen in equal steps going up, so with v1 set by the load each rung k sits at
* k*v1 + step*k*(k-1)/2, where step = (vbat - 6*v1)/15; flying nodes start on their lower rung in
* column a and on their upper rung in column b, as the two phases leave them
* ic_scale = 0 puts every node at ground instead, for a deck that also ramps the battery
.param ic_scale = 1
.param step = {(vdd - 6*v1_settled)/15}
.param x1s = {ic_scale*v1_settled}
.param x2s = {ic_scale*(2*v1_settled + step)}
.param x3s = {ic_scale*(3*v1_settled + 3*step)}
.param x4s = {ic_scale*(4*v1_settled + 6*step)}
.param x5s = {ic_scale*(5*v1_settled + 10*step)}
.param x6s = {ic_scale*vdd}
.ic v(VX1)={x1s} v(xpmu.X2)={x2s} v(xpmu.X3)={x3s} v(xpmu.X4)={x4s} v(xpmu.X5)={x5s} v(VBAT)={x6s}
.ic v(xpmu.xladder.FA0)=0 v(xpmu.xladder.FA1)={x1s} v(xpmu.xladder.FA2)={x2s}
.ic v(xpmu.xladder.FA3)={x3s} v(xpmu.xladder.FA4)={x4s} v(xpmu.xladder.FA5)={x5s}
.ic v(xpmu.xladder.FB0)={x1s} v(xpmu.xladder.FB1)={x2s} v(xpmu.xladder.FB2)={x3s}
.ic v(xpmu.xladder.FB3)={x4s} v(xpmu.xladder.FB4)={x5s} v(xpmu.xladder.FB5)={x6s}
