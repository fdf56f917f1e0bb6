* Maydel modulator
.subckt maydel INP INN VREFP VREFN VCM IBIAS CLK TRIM1_0 TRIM1_1 TRIM1_2 TRIM2_0 TRIM2_1 TRIM2_2
+ DOUT VDDA VDDD VSS

* bias
XBIAS IBIAS ib1 ib2 VDDA VSS bias
XWB IBIAS ib1 ib2 VSS bias_wires

* loop filter
XINT1 INP INN vg1p vg1n x2p x2n x1p x1n TRIM1_0 TRIM1_1 TRIM1_2 VCM ib1 VDDA VSS integrator1
XINT2 x1p x1n x2p x2n TRIM2_0 TRIM2_1 TRIM2_2 VCM ib2 VDDA VSS integrator2
XSUM x1p x1n x2p x2n sump sumn VSS summer
XWSUM sump sumn VSS summer_wires

* quantizer, retimer, feedback DAC into the first virtual ground and direct path into the summing node
XQ sump sumn CLK cmpp cmpn cmpp cmpn DOUT vg1p vg1n VREFP VREFN VDDA VDDD VSS quantizer

* wiring between blocks, estimate
CWG1P vg1p VSS 5f
CWG1N vg1n VSS 5f
CWX1P x1p VSS 5f
CWX1N x1n VSS 5f
CWX2P x2p VSS 5f
CWX2N x2n VSS 5f
.ends maydel
