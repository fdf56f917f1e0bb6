* dac cell: switching edge, P/N skew and levels into the first integrator's virtual grounds

* supplies and references, ramped from zero
Vdda vdda 0 PWL(0 0 2n {vdd})
Vdd vddd 0 PWL(0 0 2n {vddd})
Vrefp vrefp 0 PWL(0 0 2n 1.4)
Vrefn vrefn 0 PWL(0 0 2n 0.4)

* D and DB as the retimer's Q and QB drivers give them: complementary edges of
* 200 ps 10-90% (250 ps end to end) through 1 kOhm, with the 5 fF wire of the quantizer level;
* the third edge, at 90 ns, only ends the high state of the resistance reading
Vd dsrc 0 PWL(0 0 2n 0 10n 0 10.25n {vddd} 25.625n {vddd} 25.875n 0 90n 0 90.25n {vddd})
Vdb dbsrc 0 PWL(0 0 2n {vddd} 10n {vddd} 10.25n 0 25.625n 0 25.875n {vddd} 90n {vddd} 90.25n 0)
Rd dsrc d 1k
Rdb dbsrc db 1k
Cwd d 0 5f
Cwdb db 0 5f

* first integrator's virtual grounds, held at the common mode by the OTA, with the 5 fF wire
Vvgp vgp 0 PWL(0 0 2n 0.9)
Vvgn vgn 0 PWL(0 0 2n 0.9)
Cwdp vgp 0 5f
Cwdn vgn 0 5f

Xdut d db vgp vgn vrefp vrefn vdda 0 dac

.control
save v(d) v(db) v(vddd) v(xdut.drvp) v(xdut.drvn) v(vgp) v(vgn) i(vvgp) i(vvgn)
tran 2p 140n
meas tran supply find v(vddd) at=8n > /dev/null
let half = supply/2
* edge: input at VDDD/2 to the driven node at 0.9 V, the references' midpoint
meas tran td1 when v(d)=half rise=1 td=9n > /dev/null
meas tran tdb1 when v(db)=half fall=1 td=9n > /dev/null
meas tran tp1 when v(xdut.drvp)=0.9 fall=1 td=9n > /dev/null
meas tran tn1 when v(xdut.drvn)=0.9 rise=1 td=9n > /dev/null
meas tran td2 when v(d)=half fall=1 td=20n > /dev/null
meas tran tdb2 when v(db)=half rise=1 td=20n > /dev/null
meas tran tp2 when v(xdut.drvp)=0.9 rise=1 td=20n > /dev/null
meas tran tn2 when v(xdut.drvn)=0.9 fall=1 td=20n > /dev/null
let e1 = (tp1 - td1)*1e9
let e2 = (tn1 - tdb1)*1e9
let e3 = (tp2 - td2)*1e9
let e4 = (tn2 - tdb2)*1e9
echo "edge_ns = $&e1"
echo "edge_ns = $&e2"
echo "edge_ns = $&e3"
echo "edge_ns = $&e4"
let s1 = abs(tp1 - tn1)*1e12
let s2 = abs(tp2 - tn2)*1e12
echo "pn_skew_ps = $&s1"
echo "pn_skew_ps = $&s2"
* settled levels of drvp, low before the second edge and high at the end
meas tran low find v(xdut.drvp) at=25n > /dev/null
meas tran high find v(xdut.drvp) at=40n > /dev/null
let swing = high - low
echo "dac_high_v = $&high"
echo "dac_low_v = $&low"
echo "dac_swing_v = $&swing"
* Resistance of each string, from drvp or drvn to its output, averaged over
* both states, each read 50 ns after its edge, so that both strings see the
* same voltages and have settled. The figure checks that the extracted strings
* are equal. The kit has no gradient across a die, so it cannot show what the
* common-centroid order is for.
meas tran vp1 find v(xdut.drvp) at=140n > /dev/null
meas tran vp2 find v(xdut.drvp) at=75.625n > /dev/null
meas tran vn1 find v(xdut.drvn) at=140n > /dev/null
meas tran vn2 find v(xdut.drvn) at=75.625n > /dev/null
meas tran op1 find v(vgp) at=140n > /dev/null
meas tran op2 find v(vgp) at=75.625n > /dev/null
meas tran on1 find v(vgn) at=140n > /dev/null
meas tran on2 find v(vgn) at=75.625n > /dev/null
meas tran ip1 find i(vvgp) at=140n > /dev/null
meas tran ip2 find i(vvgp) at=75.625n > /dev/null
meas tran in1 find i(vvgn) at=140n > /dev/null
meas tran in2 find i(vvgn) at=75.625n > /dev/null
let rp = ((vp1 - op1)/ip1 + (vp2 - op2)/ip2)/2e3
let rn = ((vn1 - on1)/in1 + (vn2 - on2)/in2)/2e3
let mismatch = 200*(rp - rn)/(rp + rn)
echo "r_p_kohm = $&rp"
echo "r_n_kohm = $&rn"
echo "r_mismatch_pct = $&mismatch"
.endc
.end
