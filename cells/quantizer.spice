* Quantizer and feedback

* comparator, retimer and both DACs with the wiring between them
* The drawn cells hold no wire estimates, so they are placed here.
.subckt quantizer SUMP SUMN CLK CMPP CMPN D DB DOUT VGP VGN VREFP VREFN VDDA VDDD VSS
XCMP SUMP SUMN CLK CMPP CMPN VDDD VSS comparator
XRET D DB CLK q qb DOUT VDDD VSS retimer
XDAC q qb VGP VGN VREFP VREFN VDDA VSS dac
XDK0 q qb SUMP SUMN VREFP VREFN VDDA VSS dac_k0

* wiring, estimate
CWCP CMPP VSS 2f
CWCN CMPN VSS 2f
CWQ q VSS 5f
CWQB qb VSS 5f
CWDOUT DOUT VSS 10f
CWKP SUMP VSS 2f
CWKN SUMN VSS 2f
CWDP VGP VSS 5f
CWDN VGN VSS 5f
.ends quantizer
