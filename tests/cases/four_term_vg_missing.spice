* VGN is not in the netlist: its four terms cannot be formed
.subckt phasmid_int1 VDD VSS VGP
X90 bsp swp_g inp VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18
X91 bsn swn_g inn VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18
X0 topp dbp0 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw1 dbp0 topp 3.8000f
Cw2 dbp0 vgp 0.7000f
Cw3 dbp0 topn 0.7200f
Cw4 dbp0 VSS 20.1f
X5 topp dbp1 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw6 dbp1 topp 3.8100f
Cw7 dbp1 vgp 0.7200f
Cw8 dbp1 topn 0.7300f
Cw9 dbp1 VSS 20.1f
X10 topp dbp2 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw11 dbp2 topp 3.8200f
Cw12 dbp2 vgp 0.7400f
Cw13 dbp2 topn 0.7400f
Cw14 dbp2 VSS 20.1f
X15 topp dbp3 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw16 dbp3 topp 3.8300f
Cw17 dbp3 vgp 0.7000f
Cw18 dbp3 topn 0.7500f
Cw19 dbp3 VSS 20.1f
X20 topp dbp4 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw21 dbp4 topp 3.8000f
Cw22 dbp4 vgp 0.7200f
Cw23 dbp4 topn 0.7200f
Cw24 dbp4 VSS 20.1f
X25 topp dbp5 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw26 dbp5 topp 3.8100f
Cw27 dbp5 vgp 0.7400f
Cw28 dbp5 topn 0.7300f
Cw29 dbp5 VSS 20.1f
X30 topp dbp6 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw31 dbp6 topp 3.8200f
Cw32 dbp6 vgp 0.7000f
Cw33 dbp6 topn 0.7400f
Cw34 dbp6 VSS 20.1f
X35 topn dbn0 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw36 dbn0 topn 3.8000f
Cw37 dbn0 topp 0.7200f
Cw38 dbn0 vgp 0.6800f
Cw39 dbn0 VSS 20.1f
X40 topn dbn1 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw41 dbn1 topn 3.8100f
Cw42 dbn1 topp 0.7300f
Cw43 dbn1 vgp 0.7000f
Cw44 dbn1 VSS 20.1f
X45 topn dbn2 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw46 dbn2 topn 3.8200f
Cw47 dbn2 topp 0.7400f
Cw48 dbn2 vgp 0.7200f
Cw49 dbn2 VSS 20.1f
X50 topn dbn3 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw51 dbn3 topn 3.8300f
Cw52 dbn3 topp 0.7500f
Cw53 dbn3 vgp 0.6800f
Cw54 dbn3 VSS 20.1f
X55 topn dbn4 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw56 dbn4 topn 3.8000f
Cw57 dbn4 topp 0.7200f
Cw58 dbn4 vgp 0.7000f
Cw59 dbn4 VSS 20.1f
X60 topn dbn5 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw61 dbn5 topn 3.8100f
Cw62 dbn5 topp 0.7300f
Cw63 dbn5 vgp 0.7200f
Cw64 dbn5 VSS 20.1f
X65 topn dbn6 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw66 dbn6 topn 3.8200f
Cw67 dbn6 topp 0.7400f
Cw68 dbn6 vgp 0.6800f
Cw69 dbn6 VSS 20.1f
Cw70 VGP VSS 100.0f
.ends
