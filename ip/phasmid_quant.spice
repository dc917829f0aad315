* phasmid_quant

.subckt phasmid_quant VDD VSS INP INN X1P X1N X2P X2N VREFP VREFN PH1 PH1D PH2 CK
+ D0 D1 D2 D3 D4 D5 D6 VCMO

* summing node
Xsum VDD VSS INP INN X1P X1N X2P X2N VCMO PH1 PH1D PH2 SP SN phasmid_sum

* ladder
Xlad VREFP VREFN VSS R1P R1N R2P R2N R3P R3N R4P R4N R5P R5N R6P R6N R7P R7N VCMO
+ phasmid_ladder

* comparators, D0 at the lowest threshold
Xc0 VDD VSS SP SN R1P R1N CK D0 DB0 phasmid_comp
Xc1 VDD VSS SP SN R2P R2N CK D1 DB1 phasmid_comp
Xc2 VDD VSS SP SN R3P R3N CK D2 DB2 phasmid_comp
Xc3 VDD VSS SP SN R4P R4N CK D3 DB3 phasmid_comp
Xc4 VDD VSS SP SN R5P R5N CK D4 DB4 phasmid_comp
Xc5 VDD VSS SP SN R6P R6N CK D5 DB5 phasmid_comp
Xc6 VDD VSS SP SN R7P R7N CK D6 DB6 phasmid_comp

* wire load (estimate; dropped once drawn)
Cwsp SP VSS 15f
Cwsn SN VSS 15f
Cwck CK VSS 20f

.ends phasmid_quant
