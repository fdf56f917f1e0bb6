* First integrator's surroundings for the noise decks
* Everything around the first integrator's network: the input source, the
* feedback and direct-path DAC arms idle at the mean of VREFP and VREFN, the
* first amplifier with its CMFB, integrator 2 and the summer as loads, and the
* bias cell. The inductors are a DC loop-break for each capacitive integrator.
* At 100 kHz they are open, so the 1 MOhm resistors in series add no noise.
.subckt surround D INP INN VG1P VG1N X1P X1N X2P X2N T0 T1 T2 VDDA
VCMIN cmin 0 0.9
EINP sinp cmin D 0 0.5
EINN sinn cmin D 0 -0.5
RSP sinp INP 100
RSN sinn INN 100

VDAC sdac 0 0.9
RDAC sdac dac 50
XRDP dac VG1P 0 r100k
XRDN dac VG1N 0 r100k
* direct-path string, 148.8 kOhm as drawn in dac_k0
RS0P sump dac 148.8k
RS0N sumn dac 148.8k
CCMP sump 0 40f
CCMN sumn 0 40f

VCM vcms 0 0.9
RCM vcms vcm 1k
IBIAS VDDA ibias 10u
XBIAS ibias ib1 ib2 VDDA 0 bias
XWB ibias ib1 ib2 0 bias_wires

XA1 VG1P VG1N X1P X1N X1P X1N vcm ib1 VDDA 0 ota
XWA1 ib1 vcm X1P X1N X1P X1N 0 amplifier_wires

XN2 X1P X1N vg2p vg2n X2P X2N T0 T1 T2 VDDA 0 network2
XWN2 vg2p vg2n 0 network_wires
XA2 vg2p vg2n X2P X2N X2P X2N vcm ib2 VDDA 0 ota
XWA2 ib2 vcm X2P X2N X2P X2N 0 amplifier_wires
XSUM X1P X1N X2P X2N sump sumn 0 summer
XWSUM sump sumn 0 summer_wires

LDC1P X1N l1p 1e12
LDC1N X1P l1n 1e12
LDC2P X2N l2p 1e12
LDC2N X2P l2n 1e12
RDC1P l1p VG1P 1meg
RDC1N l1n VG1N 1meg
RDC2P l2p vg2p 1meg
RDC2N l2n vg2n 1meg
.ends surround
