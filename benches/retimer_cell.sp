* retimer cell: clock-to-Q delay and Q/QB skew under the DACs' gates
.include cells/dac.spice
.include cells/dac_k0.spice

* supplies and references, ramped from zero
Vdd vddd 0 PWL(0 0 2n {vddd})
Vdda vdda 0 PWL(0 0 2n {vdd})
Vrefp vrefp 0 PWL(0 0 2n 1.4)
Vrefn vrefn 0 PWL(0 0 2n 0.4)

* CLK at 32 MHz, 200 ps 10-90% edges (250 ps end to end), through 50 Ohm as in the loop benches
Vclk clk_src 0 PULSE(0 {vddd} 5n 250p 250p 15.375n 31.25n)
Rclk clk_src clk 50

* D and DB as the comparator's SR latch gives them, 2 ns after each rising edge:
* high, low, high, low; through 1 kOhm with the 2 fF wire
Vd dsrc 0 PWL(0 0 7n 0 7.25n {vddd} 38.25n {vddd} 38.5n 0 69.5n 0 69.75n {vddd} 100.75n {vddd} 101n 0)
Vdb dbsrc 0 PWL(0 0 2n {vddd} 7n {vddd} 7.25n 0 38.25n 0 38.5n {vddd} 69.5n {vddd} 69.75n 0 100.75n 0 101n {vddd})
Rd dsrc d 1k
Rdb dbsrc db 1k
Cwd d 0 2f
Cwdb db 0 2f

* Q and QB drive both DACs' reference inverters with the 5 fF wires; DOUT the
* decimator's input with its 10 fF wire, as in the quantizer level
Xdut d db clk q qb dout vddd 0 retimer
Cwq q 0 5f
Cwqb qb 0 5f
Xdac q qb vgp vgn vrefp vrefn vdda 0 dac
Xdk0 q qb sump sumn vrefp vrefn vdda 0 dac_k0
Vvgp vgp 0 PWL(0 0 2n 0.9)
Vvgn vgn 0 PWL(0 0 2n 0.9)
Vsum sumc 0 PWL(0 0 2n 0.9)
Rsump sump sumc 12k
Rsumn sumn sumc 12k
Cwdout dout 0 10f
Cdec dout 0 10f

.control
save v(clk) v(q) v(qb) v(vddd)
tran 5p 125n
meas tran supply find v(vddd) at=4n > /dev/null
let half = supply/2
* the first falling edge follows the power-up state, so edges 2 to 4 are judged
foreach k 2 3 4
  unlet tclk tq tqb
  meas tran tclk when v(clk)=half fall=$k > /dev/null
  let after = tclk - 1n
  meas tran tq when v(q)=half td=after cross=1 > /dev/null
  meas tran tqb when v(qb)=half td=after cross=1 > /dev/null
  let dq = (tq - tclk)*1e9
  let dqb = (tqb - tclk)*1e9
  let skew = abs(tq - tqb)*1e12
  echo "clk_to_q_ns = $&dq"
  echo "clk_to_q_ns = $&dqb"
  echo "q_skew_ps = $&skew"
end
.endc
.end
