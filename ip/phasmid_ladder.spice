* phasmid_ladder

.subckt phasmid_ladder VREFP VREFN VSS R1P R1N R2P R2N R3P R3N R4P R4N R5P R5N R6P R6N
+ R7P R7N VCMO

* string of 84 equal units, 0.97 kOhm each: 12 uA at tt (10 at ss_hot, 15 at ff_cold)
* A tap step is two units and each end 36 units, so the taps fit a summing gain of
* 14/84 = 0.1667; 2.85 x 7.3 um units match to 0.6 %.
* upper end
XR1 VREFP A1 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR2 A1 A2 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR3 A2 A3 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR4 A3 A4 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR5 A4 A5 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR6 A5 A6 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR7 A6 A7 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR8 A7 A8 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR9 A8 A9 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR10 A9 A10 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR11 A10 A11 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR12 A11 A12 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR13 A12 A13 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR14 A13 A14 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR15 A14 A15 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR16 A15 A16 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR17 A16 A17 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR18 A17 A18 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR19 A18 A19 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR20 A19 A20 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR21 A20 A21 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR22 A21 A22 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR23 A22 A23 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR24 A23 A24 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR25 A24 A25 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR26 A25 A26 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR27 A26 A27 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR28 A27 A28 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR29 A28 A29 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR30 A29 A30 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR31 A30 A31 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR32 A31 A32 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR33 A32 A33 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR34 A33 A34 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR35 A34 A35 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR36 A35 S7 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
* taps
XR37 S7 M7 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR38 M7 S6 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR39 S6 M6 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR40 M6 S5 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR41 S5 M5 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR42 M5 S4 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR43 S4 M4 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR44 M4 S3 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR45 S3 M3 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR46 M3 S2 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR47 S2 M2 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR48 M2 S1 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
* lower end
XR49 S1 B1 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR50 B1 B2 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR51 B2 B3 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR52 B3 B4 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR53 B4 B5 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR54 B5 B6 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR55 B6 B7 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR56 B7 B8 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR57 B8 B9 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR58 B9 B10 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR59 B10 B11 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR60 B11 B12 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR61 B12 B13 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR62 B13 B14 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR63 B14 B15 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR64 B15 B16 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR65 B16 B17 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR66 B17 B18 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR67 B18 B19 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR68 B19 B20 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR69 B20 B21 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR70 B21 B22 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR71 B22 B23 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR72 B23 B24 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR73 B24 B25 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR74 B25 B26 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR75 B26 B27 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR76 B27 B28 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR77 B28 B29 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR78 B29 B30 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR79 B30 B31 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR80 B31 B32 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR81 B32 B33 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR82 B33 B34 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR83 B34 B35 VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XR84 B35 VREFN VSS sky130_fd_pr__res_high_po_2p85 l=7.3

* tap outputs, one unit each, so that every comparator input has its own decoupled node
XO1P S1 R1P VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO1N S7 R1N VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO2P S2 R2P VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO2N S6 R2N VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO3P S3 R3P VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO3N S5 R3N VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO4P S4 R4P VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO4N S4 R4N VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO5P S5 R5P VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO5N S3 R5N VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO6P S6 R6P VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO6N S2 R6N VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO7P S7 R7P VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XO7N S1 R7N VSS sky130_fd_pr__res_high_po_2p85 l=7.3

* decoupling, 0.5 pF a tap
XC1P R1P VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1N R1N VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2P R2P VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2N R2N VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC3P R3P VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC3N R3N VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC4P R4P VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC4N R4N VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC5P R5P VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC5N R5N VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC6P R6P VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC6N R6N VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC7P R7P VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC7N R7N VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* midpoint, 4 pF: the integrators' CMFB and the summing reset use it too
XRM S4 VCMO VSS sky130_fd_pr__res_high_po_2p85 l=7.3
XCM1 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCM2 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends phasmid_ladder
