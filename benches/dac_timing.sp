* DAC timing after the sampling edge
.include cells/quantizer.spice
.param duty=0.5
.param clk_edge=200p

* supplies and references, ramped from zero
Vdd vdd_cr 0 PWL(0 0 2n {vddd})
Vdda vdda 0 PWL(0 0 2n {vdd})
Vrefp vrefp 0 PWL(0 0 2n 1.4)
Vrefn vrefn 0 PWL(0 0 2n 0.4)

* 32 MHz clock, clk_edge 10-90% from a linear ramp, first rising edge at 5 ns, through 50 Ohm as in the loop benches
Vclk clk_src 0 PULSE(0 {vddd} 5n {clk_edge/0.8} {clk_edge/0.8} {duty*31.25n-clk_edge/0.8} 31.25n)
Rclk clk_src clk 50

* integrator outputs: x1 at common mode, x2 toggling between the sampling edges
* bench-only sources, so that the decision alternates from the first edge on
Vx1p x1p 0 0.9
Vx1n x1n 0 0.9
Vx2p x2p 0 PULSE(0.95 0.85 28n 200p 200p 31.05n 62.5n)
Vx2n x2n 0 PULSE(0.85 0.95 28n 200p 200p 31.05n 62.5n)

* first integrator's virtual grounds, bench-only
Vvgp vgp 0 0.9
Vvgn vgn 0 0.9

* quantizer as the modulator places it, DOUT loaded by the decimator's input
Xsum x1p x1n x2p x2n sump sumn 0 summer
Xq sump sumn clk d db d db dout vgp vgn vrefp vrefn vdda vdd_cr 0 quantizer
Cdout dout 0 10f

.control
save v(clk) v(xq.xcmp.clki) v(xq.q) v(xq.qb) v(dout) v(xq.xdac.drvp) v(xq.xdac.drvn) v(xq.xdk0.drvp) v(xq.xdk0.drvn) i(vdd) i(vrefp) i(vrefn) v(vdd_cr)
foreach duty 0.492 0.5 0.508
  alterparam duty=$duty
  reset
  tran 5p 131n

  * reference levels
  meas tran supply find v(vdd_cr) at=20n > /dev/null
  let half = supply/2

  * DAC edges after sampling edges 2 to 4, from the internal clock
  let worst = 1
  foreach k 2 3 4
    unlet tclk
    meas tran tclk when v(xq.xcmp.clki)=half rise=$k > /dev/null
    let after = tclk + 10n
    foreach node xq.xdac.drvp xq.xdac.drvn xq.xdk0.drvp xq.xdk0.drvn
      unlet tedge
      meas tran tedge when v($node)=0.9 td=after cross=1 > /dev/null
      let edge = (tedge - tclk)*1e9
      echo "edge_ns = $&edge"
      let margin = min(edge - 15.6, 16.6 - edge)
      if margin < worst
        let worst = margin
      end
    end
  end
  echo "edge_margin_ns = $&worst"

  * Q against QB
  foreach k 2 3 4
    unlet tclk tq tqb
    meas tran tclk when v(xq.xcmp.clki)=half rise=$k > /dev/null
    let after = tclk + 10n
    meas tran tq when v(xq.q)=half td=after cross=1 > /dev/null
    meas tran tqb when v(xq.qb)=half td=after cross=1 > /dev/null
    let skew = abs(tq - tqb)*1e12
    echo "q_skew_ps = $&skew"
  end

  * DAC levels and supply currents, at nominal duty
  if $duty = 0.5
    unlet tclk level3 level4
    meas tran tclk when v(xq.xcmp.clki)=half rise=3 > /dev/null
    let at3 = tclk + 30n
    let at4 = tclk + 61.25n
    meas tran level3 find v(xq.xdac.drvp) at=at3 > /dev/null
    meas tran level4 find v(xq.xdac.drvp) at=at4 > /dev/null
    let high = max(level3, level4)
    let low = min(level3, level4)
    let swing = high - low
    echo "dac_high_v = $&high"
    echo "dac_low_v = $&low"
    echo "dac_swing_v = $&swing"
    meas tran icr avg i(vdd) from=35n to=97.5n > /dev/null
    meas tran irefp avg i(vrefp) from=35n to=97.5n > /dev/null
    let icr_ua = -icr*1e6
    let irefp_ua = -irefp*1e6
    echo "comparator_retimer_ua = $&icr_ua"
    echo "dac_refp_ua = $&irefp_ua"

    * CLK edge at the cells' pin, 10-90%
    unlet t10 t90
    let low10 = supply/10
    let high90 = supply*0.9
    meas tran t10 when v(clk)=low10 rise=2 > /dev/null
    meas tran t90 when v(clk)=high90 rise=2 > /dev/null
    let rise_ps = (t90 - t10)*1e12
    echo "clk_rise_ps = $&rise_ps"
  end
end
.endc
.end
