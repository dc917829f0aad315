* DBP0 highest (3.90), DBN6 lowest (3.80): spread 0.10 fF
.subckt phasmid_int1 VDD VSS VGP VGN
X90 bsp swp_g inp VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18
X91 bsn swn_g inn VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18
X0 topp dbp0 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw1 dbp0 topp 3.90f
Cw2 dbp0 VSS 20.1f
X3 topp dbp1 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw4 dbp1 topp 3.85f
Cw5 dbp1 VSS 20.1f
X6 topp dbp2 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw7 dbp2 topp 3.85f
Cw8 dbp2 VSS 20.1f
X9 topp dbp3 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw10 dbp3 topp 3.85f
Cw11 dbp3 VSS 20.1f
X12 topp dbp4 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw13 dbp4 topp 3.85f
Cw14 dbp4 VSS 20.1f
X15 topp dbp5 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw16 dbp5 topp 3.85f
Cw17 dbp5 VSS 20.1f
X18 topp dbp6 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw19 dbp6 topp 3.85f
Cw20 dbp6 VSS 20.1f
X21 topn dbn0 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw22 dbn0 topn 3.85f
Cw23 dbn0 VSS 20.1f
X24 topn dbn1 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw25 dbn1 topn 3.85f
Cw26 dbn1 VSS 20.1f
X27 topn dbn2 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw28 dbn2 topn 3.85f
Cw29 dbn2 VSS 20.1f
X30 topn dbn3 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw31 dbn3 topn 3.85f
Cw32 dbn3 VSS 20.1f
X33 topn dbn4 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw34 dbn4 topn 3.85f
Cw35 dbn4 VSS 20.1f
X36 topn dbn5 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw37 dbn5 topn 3.85f
Cw38 dbn5 VSS 20.1f
X39 topn dbn6 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw40 dbn6 topn 3.80f
Cw41 dbn6 VSS 20.1f
Cw42 VGP VSS 100f
Cw43 VGN VSS 100f
Cw44 VGP topp 12.5f
Cw45 VGN topn 1.25e-14
.ends
