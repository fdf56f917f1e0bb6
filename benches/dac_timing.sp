* DAC timing after the sampling edge
.param duty=0.5

* supplies and references, ramped from zero
Vdd vdd_cr 0 PWL(0 0 2n {vddd})
Vdda vdda 0 PWL(0 0 2n {vdd})
Vrefp vrefp 0 PWL(0 0 2n 1.4)
Vrefn vrefn 0 PWL(0 0 2n 0.4)

* 32 MHz clock, 200 ps 10-90% edges, first rising edge at 5 ns
Vclk clk_src 0 PULSE(0 {vddd} 5n 250p 250p {duty*31.25n-250p} 31.25n)
Rclk clk_src clk 1k

* integrator outputs: x1 at common mode, x2 toggling between the sampling edges
* bench-only sources, so that the decision alternates from the first edge on
Vx1p x1p 0 0.9
Vx1n x1n 0 0.9
Vx2p x2p 0 PULSE(0.95 0.85 28n 200p 200p 31.05n 62.5n)
Vx2n x2n 0 PULSE(0.85 0.95 28n 200p 200p 31.05n 62.5n)

* first integrator's virtual grounds, bench-only
Vvg vg 0 0.9

Xsum x1p x1n x2p x2n sump sumn 0 summer
Xcmp sump sumn clk d db vdd_cr 0 comparator
Xret d db clk q qb vdd_cr 0 retimer
Xdac q qb vg vg vrefp vrefn vdda 0 dac
Xdk0 q qb sump sumn vrefp vrefn vdda 0 dac_k0

.control
save v(clk) v(xcmp.clki) v(d) v(db) v(q) v(qb) v(xdac.drvp) v(xdac.drvn) v(xdk0.drvp) v(xdk0.drvn) v(sump) v(sumn) i(vdd) i(vrefp) i(vrefn) v(vdd_cr)
foreach duty 0.5 0.492 0.508
  alterparam duty=$duty
  reset
  tran 5p 131n

  * reference levels
  meas tran supply find v(vdd_cr) at=20n > /dev/null
  let half = supply/2

  * DAC edges after sampling edges 2 to 4, from the internal clock
  foreach k 2 3 4
    unlet tclk
    meas tran tclk when v(xcmp.clki)=half rise=$k > /dev/null
    let after = tclk + 10n
    foreach node xdac.drvp xdac.drvn xdk0.drvp xdk0.drvn
      unlet tedge
      meas tran tedge when v($node)=0.9 td=after cross=1 > /dev/null
      let edge = (tedge - tclk)*1e9
      echo "edge_ns = $&edge"
    end
  end

  * Q against QB and supply currents, at nominal duty
  if $duty = 0.5
    foreach k 2 3 4
      unlet tclk tq tqb
      meas tran tclk when v(xcmp.clki)=half rise=$k > /dev/null
      let after = tclk + 10n
      meas tran tq when v(q)=half td=after cross=1 > /dev/null
      meas tran tqb when v(qb)=half td=after cross=1 > /dev/null
      let skew = abs(tq - tqb)*1e12
      echo "q_skew_ps = $&skew"
    end
    meas tran icr avg i(vdd) from=35n to=97.5n > /dev/null
    meas tran irefp avg i(vrefp) from=35n to=97.5n > /dev/null
    let icr_ua = -icr*1e6
    let irefp_ua = -irefp*1e6
    echo "comparator_retimer_ua = $&icr_ua"
    echo "dac_refp_ua = $&irefp_ua"
  end
end
.endc
.end
