* converter states forced by .ic at settled rungs; the including deck sets pattern (0 to 3)
* the column is simulated extracted, whose flat netlist names xs1/q as xs1_q
* pattern 0 to 3 sets the converter of slice k in column a to bit k of 00000, 11111, 01010 or
* 10101 and column b to the opposite
.param even_high = {pattern - 2*floor(pattern/2)}
.param odd_high = {floor((pattern + 1)/2) - 2*floor((pattern + 1)/4)}
.param a0 = {even_high} a1 = {odd_high} a2 = {even_high} a3 = {odd_high} a4 = {even_high}

* slice 0 latches between X1 and X2, slice k between Xk and Xk+2
.ic v(xpmu.xladder.xa.xs0_xcc_u)={x1s + a0*(x2s - x1s)} v(xpmu.xladder.xb.xs0_xcc_u)={x1s + (1-a0)*(x2s - x1s)}
.ic v(xpmu.xladder.xa.xs1_q)={x1s + a1*(x3s - x1s)} v(xpmu.xladder.xb.xs1_q)={x1s + (1-a1)*(x3s - x1s)}
.ic v(xpmu.xladder.xa.xs2_q)={x2s + a2*(x4s - x2s)} v(xpmu.xladder.xb.xs2_q)={x2s + (1-a2)*(x4s - x2s)}
.ic v(xpmu.xladder.xa.xs3_q)={x3s + a3*(x5s - x3s)} v(xpmu.xladder.xb.xs3_q)={x3s + (1-a3)*(x5s - x3s)}
.ic v(xpmu.xladder.xa.xs4_q)={x4s + a4*(vdd - x4s)} v(xpmu.xladder.xb.xs4_q)={x4s + (1-a4)*(vdd - x4s)}
