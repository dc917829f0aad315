* every unit's four terms differ from its neighbours' (own top 3.80 to 3.83, own VG 0.70 to 0.74,
* other top 0.72 to 0.75, other VG 0.68 to 0.72 fF) and sum to an error of 3.10 fF, except:
* written in the other order (units from DBN6 back to DBP0, nets of each capacitor
* reversed): DBN6's coupling to VGN 0.20 fF higher (3.30 fF, the highest) and
* DBP0's to VGN 0.15 fF higher (2.95 fF, the lowest): spread 0.35 fF
.subckt phasmid_int1 VDD VSS VGP VGN
X90 bsp swp_g inp VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18
X91 bsn swn_g inn VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18
X0 topn dbn6 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw1 topn dbn6 3.8200f
Cw2 vgn dbn6 0.9000f
Cw3 topp dbn6 0.7400f
Cw4 vgp dbn6 0.6800f
Cw5 dbn6 VSS 20.1f
X6 topn dbn5 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw7 topn dbn5 3.8100f
Cw8 vgn dbn5 0.7400f
Cw9 topp dbn5 0.7300f
Cw10 vgp dbn5 0.7200f
Cw11 dbn5 VSS 20.1f
X12 topn dbn4 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw13 topn dbn4 3.8000f
Cw14 vgn dbn4 0.7200f
Cw15 topp dbn4 0.7200f
Cw16 vgp dbn4 0.7000f
Cw17 dbn4 VSS 20.1f
X18 topn dbn3 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw19 topn dbn3 3.8300f
Cw20 vgn dbn3 0.7000f
Cw21 topp dbn3 0.7500f
Cw22 vgp dbn3 0.6800f
Cw23 dbn3 VSS 20.1f
X24 topn dbn2 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw25 topn dbn2 3.8200f
Cw26 vgn dbn2 0.7400f
Cw27 topp dbn2 0.7400f
Cw28 vgp dbn2 0.7200f
Cw29 dbn2 VSS 20.1f
X30 topn dbn1 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw31 topn dbn1 3.8100f
Cw32 vgn dbn1 0.7200f
Cw33 topp dbn1 0.7300f
Cw34 vgp dbn1 0.7000f
Cw35 dbn1 VSS 20.1f
X36 topn dbn0 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw37 topn dbn0 3.8000f
Cw38 vgn dbn0 0.7000f
Cw39 topp dbn0 0.7200f
Cw40 vgp dbn0 0.6800f
Cw41 dbn0 VSS 20.1f
X42 topp dbp6 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw43 topp dbp6 3.8200f
Cw44 vgp dbp6 0.7000f
Cw45 topn dbp6 0.7400f
Cw46 vgn dbp6 0.6800f
Cw47 dbp6 VSS 20.1f
X48 topp dbp5 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw49 topp dbp5 3.8100f
Cw50 vgp dbp5 0.7400f
Cw51 topn dbp5 0.7300f
Cw52 vgn dbp5 0.7200f
Cw53 dbp5 VSS 20.1f
X54 topp dbp4 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw55 topp dbp4 3.8000f
Cw56 vgp dbp4 0.7200f
Cw57 topn dbp4 0.7200f
Cw58 vgn dbp4 0.7000f
Cw59 dbp4 VSS 20.1f
X60 topp dbp3 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw61 topp dbp3 3.8300f
Cw62 vgp dbp3 0.7000f
Cw63 topn dbp3 0.7500f
Cw64 vgn dbp3 0.6800f
Cw65 dbp3 VSS 20.1f
X66 topp dbp2 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw67 topp dbp2 3.8200f
Cw68 vgp dbp2 0.7400f
Cw69 topn dbp2 0.7400f
Cw70 vgn dbp2 0.7200f
Cw71 dbp2 VSS 20.1f
X72 topp dbp1 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw73 topp dbp1 3.8100f
Cw74 vgp dbp1 0.7200f
Cw75 topn dbp1 0.7300f
Cw76 vgn dbp1 0.7000f
Cw77 dbp1 VSS 20.1f
X78 topp dbp0 sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
Cw79 topp dbp0 3.8000f
Cw80 vgp dbp0 0.7000f
Cw81 topn dbp0 0.7200f
Cw82 vgn dbp0 0.8300f
Cw83 dbp0 VSS 20.1f
Cw84 VGP VSS 100.0f
Cw85 VGN VSS 100.3f
.ends
