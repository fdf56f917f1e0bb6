* summer cell: weight ratio of Rs1 against Rs2 on each side

* Hold both summing nodes at the 0.9 V common mode. Step x1 up by 0.2 V
* from 2 us to 4 us and x2 from 6 us to 8 us, each with the other input at
* the common mode, so that only the stepped string carries current.
Vx1p x1p 0 PWL(0 0 1u 0.9 2u 0.9 2.1u 1.1 4u 1.1 4.1u 0.9)
Vx1n x1n 0 PWL(0 0 1u 0.9 2u 0.9 2.1u 1.1 4u 1.1 4.1u 0.9)
Vx2p x2p 0 PWL(0 0 1u 0.9 6u 0.9 6.1u 1.1 8u 1.1 8.1u 0.9)
Vx2n x2n 0 PWL(0 0 1u 0.9 6u 0.9 6.1u 1.1 8u 1.1 8.1u 0.9)
Vsump sump 0 PWL(0 0 1u 0.9)
Vsumn sumn 0 PWL(0 0 1u 0.9)

Xdut x1p x1n x2p x2n sump sumn 0 summer

.control
save i(vx1p) i(vx1n) i(vx2p) i(vx2n)
tran 10n 9u

* read each string's current 1.9 us after its step
meas tran i1p find i(vx1p) at=4u > /dev/null
meas tran i1n find i(vx1n) at=4u > /dev/null
meas tran i2p find i(vx2p) at=8u > /dev/null
meas tran i2n find i(vx2n) at=8u > /dev/null

* Print the conductances in uS and their ratios. The extracted strings keep
* the drawn sizes, and the kit has no gradient across a die, so the figure
* checks the sizes and wiring, not the common-centroid order.
let g1p = -i1p/0.2*1e6
let g1n = -i1n/0.2*1e6
let g2p = -i2p/0.2*1e6
let g2n = -i2n/0.2*1e6
let ratiop = g1p/g2p
let ration = g1n/g2n
echo "g1_p_us = $&g1p"
echo "g1_n_us = $&g1n"
echo "g2_p_us = $&g2p"
echo "g2_n_us = $&g2n"
echo "ratio_p = $&ratiop"
echo "ratio_n = $&ration"
echo "ratio = $&ratiop"
echo "ratio = $&ration"
.endc
.end
