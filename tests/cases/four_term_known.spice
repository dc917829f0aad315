* every unit's four terms differ from its neighbours' (own top 3.80 to 3.83, own VG 0.70 to 0.74,
* other top 0.72 to 0.75, other VG 0.68 to 0.72 fF) and sum to an error of 3.10 fF, except:
* DBP2's coupling to TOPN 0.04 fF higher: error 3.06 fF, spread 0.04 fF (passes)
* VGP 0.30 fF below VGN
.subckt phasmid_int1 VDD VSS VGP VGN
X90 bsp swp_g inp VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18
X91 bsn swn_g inn VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18
X0 topp dbp0 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw1 dbp0 topp 3.8000f
Cw2 dbp0 vgp 0.7000f
Cw3 dbp0 topn 0.7200f
Cw4 dbp0 vgn 0.6800f
Cw5 dbp0 VSS 20.1f
X6 topp dbp1 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw7 dbp1 topp 3.8100f
Cw8 dbp1 vgp 0.7200f
Cw9 dbp1 topn 0.7300f
Cw10 dbp1 vgn 0.7000f
Cw11 dbp1 VSS 20.1f
X12 topp dbp2 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw13 dbp2 topp 3.8200f
Cw14 dbp2 vgp 0.7400f
Cw15 dbp2 topn 0.7800f
Cw16 dbp2 vgn 0.7200f
Cw17 dbp2 VSS 20.1f
X18 topp dbp3 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw19 dbp3 topp 3.8300f
Cw20 dbp3 vgp 0.7000f
Cw21 dbp3 topn 0.7500f
Cw22 dbp3 vgn 0.6800f
Cw23 dbp3 VSS 20.1f
X24 topp dbp4 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw25 dbp4 topp 3.8000f
Cw26 dbp4 vgp 0.7200f
Cw27 dbp4 topn 0.7200f
Cw28 dbp4 vgn 0.7000f
Cw29 dbp4 VSS 20.1f
X30 topp dbp5 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw31 dbp5 topp 3.8100f
Cw32 dbp5 vgp 0.7400f
Cw33 dbp5 topn 0.7300f
Cw34 dbp5 vgn 0.7200f
Cw35 dbp5 VSS 20.1f
X36 topp dbp6 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw37 dbp6 topp 3.8200f
Cw38 dbp6 vgp 0.7000f
Cw39 dbp6 topn 0.7400f
Cw40 dbp6 vgn 0.6800f
Cw41 dbp6 VSS 20.1f
X42 topn dbn0 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw43 dbn0 topn 3.8000f
Cw44 dbn0 vgn 0.7000f
Cw45 dbn0 topp 0.7200f
Cw46 dbn0 vgp 0.6800f
Cw47 dbn0 VSS 20.1f
X48 topn dbn1 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw49 dbn1 topn 3.8100f
Cw50 dbn1 vgn 0.7200f
Cw51 dbn1 topp 0.7300f
Cw52 dbn1 vgp 0.7000f
Cw53 dbn1 VSS 20.1f
X54 topn dbn2 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw55 dbn2 topn 3.8200f
Cw56 dbn2 vgn 0.7400f
Cw57 dbn2 topp 0.7400f
Cw58 dbn2 vgp 0.7200f
Cw59 dbn2 VSS 20.1f
X60 topn dbn3 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw61 dbn3 topn 3.8300f
Cw62 dbn3 vgn 0.7000f
Cw63 dbn3 topp 0.7500f
Cw64 dbn3 vgp 0.6800f
Cw65 dbn3 VSS 20.1f
X66 topn dbn4 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw67 dbn4 topn 3.8000f
Cw68 dbn4 vgn 0.7200f
Cw69 dbn4 topp 0.7200f
Cw70 dbn4 vgp 0.7000f
Cw71 dbn4 VSS 20.1f
X72 topn dbn5 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw73 dbn5 topn 3.8100f
Cw74 dbn5 vgn 0.7400f
Cw75 dbn5 topp 0.7300f
Cw76 dbn5 vgp 0.7200f
Cw77 dbn5 VSS 20.1f
X78 topn dbn6 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw79 dbn6 topn 3.8200f
Cw80 dbn6 vgn 0.7000f
Cw81 dbn6 topp 0.7400f
Cw82 dbn6 vgp 0.6800f
Cw83 dbn6 VSS 20.1f
Cw84 VGP VSS 100.0f
Cw85 VGN VSS 100.3f
.ends
