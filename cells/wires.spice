* Wire estimates between the drawn cells

* bias: pad wire and routing to both amplifiers
.subckt bias_wires IBIAS IB1 IB2 VSS
CWR IBIAS VSS 10f $ pad wire estimate
CW1 IB1 VSS 10f $ routing to the amplifiers, estimate
CW2 IB2 VSS 10f
.ends bias_wires

* amplifier: its own pins, then the route from its outputs to the summer and the next stage
* The loop benches break the loop between OUTP and ROUTEP, and every other
* level ties them together.
.subckt amplifier_wires IBN VCM OUTP OUTN ROUTEP ROUTEN VSS
CWOB IBN VSS 5f $ amplifier bias wire estimate
CWOV VCM VSS 5f $ amplifier reference wire estimate
CWOP OUTP VSS 5f $ amplifier output wire estimate
CWON OUTN VSS 5f $ amplifier output wire estimate
CWP ROUTEP VSS 10f $ route estimate
CWN ROUTEN VSS 10f $ route estimate
.ends amplifier_wires

* network: route from its virtual grounds to the amplifier's inputs
.subckt network_wires VGP VGN VSS
CWP VGP VSS 5f $ virtual ground route estimate
CWN VGN VSS 5f $ virtual ground route estimate
.ends network_wires

* summer: route from the summing node to the comparator
.subckt summer_wires SUMP SUMN VSS
CWP SUMP VSS 5f $ summing node route estimate
CWN SUMN VSS 5f $ summing node route estimate
.ends summer_wires
