* phasmid_mod
.subckt phasmid_mod VDD VSS INP INN VREFP VREFN IBIAS CLK SLOW D0 D1 D2 D3 D4 D5 D6

* bias and clocks
Xbias VDD VSS IBIAS SLOW VBN VBNC VBP VBPC VBCM phasmid_bias
Xclk VDD VSS CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB CK phasmid_clkgen

* first integrator; VCMI is VREFN
Xint1 VDD VSS INP INN VREFP VREFN VREFN VCMO PH1 PH1D PH2 PH2D D0 D1 D2 D3 D4 D5 D6
+ X1P X1N X1P X1N CMO1 CMO1 VG1P VG1N VBN VBNC VBP VBPC VBCM phasmid_int1

* second integrator
Xint2 VDD VSS X1P X1N VREFN VCMO PH1 PH1D PH2 PH2D X2P X2N X2P X2N CMO2 CMO2
+ VG2P VG2N VBN VBNC VBP VBPC VBCM phasmid_int2

* summing node, ladder and comparators
Xquant VDD VSS INP INN X1P X1N X2P X2N VREFP VREFN PH1 PH1D PH2 CK D0 D1 D2 D3 D4 D5 D6
+ VCMO phasmid_quant

* wire load (estimate; dropped once drawn)
Cw1p X1P VSS 20f
Cw1n X1N VSS 20f
Cw2p X2P VSS 20f
Cw2n X2N VSS 20f
Cwcm VCMO VSS 30f
Cwp1 PH1 VSS 50f
Cwp2 PH2 VSS 50f
Cwp1d PH1D VSS 50f
Cwp2d PH2D VSS 50f
Cwck CK VSS 30f
.ends
