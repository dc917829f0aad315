* gm/ID characterisation

* bias: gate swept from VSS (NMOS) or VDD (PMOS), drain at VDD/2
VDDS VDDP 0 {vdd}
VGS GN 0 0
EGP GP 0 VDDP GN 1
VDN DN 0 {vdd/2}
VDP DP 0 {vdd/2}

* nfet_01v8, W 5 um
XA1 DN GN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA2 DN GN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA3 DN GN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA4 DN GN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XA5 DN GN 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nfet_01v8_lvt, W 5 um
XB1 DN GN 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB2 DN GN 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB3 DN GN 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB4 DN GN 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB5 DN GN 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pfet_01v8, W 5 um
XC1 DP GP VDDP VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2 DP GP VDDP VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC3 DP GP VDDP VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC4 DP GP VDDP VDDP sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC5 DP GP VDDP VDDP sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pfet_01v8_lvt, W 5 um
XD1 DP GP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD2 DP GP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD3 DP GP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD4 DP GP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(VDDP) @m.xa1.msky130_fd_pr__nfet_01v8[id] @m.xa1.msky130_fd_pr__nfet_01v8[gm] @m.xa1.msky130_fd_pr__nfet_01v8[gds] @m.xa1.msky130_fd_pr__nfet_01v8[cgg] @m.xa1.msky130_fd_pr__nfet_01v8[vth]
save @m.xa2.msky130_fd_pr__nfet_01v8[id] @m.xa2.msky130_fd_pr__nfet_01v8[gm] @m.xa2.msky130_fd_pr__nfet_01v8[gds] @m.xa2.msky130_fd_pr__nfet_01v8[cgg] @m.xa2.msky130_fd_pr__nfet_01v8[vth]
save @m.xa3.msky130_fd_pr__nfet_01v8[id] @m.xa3.msky130_fd_pr__nfet_01v8[gm] @m.xa3.msky130_fd_pr__nfet_01v8[gds] @m.xa3.msky130_fd_pr__nfet_01v8[cgg] @m.xa3.msky130_fd_pr__nfet_01v8[vth]
save @m.xa4.msky130_fd_pr__nfet_01v8[id] @m.xa4.msky130_fd_pr__nfet_01v8[gm] @m.xa4.msky130_fd_pr__nfet_01v8[gds] @m.xa4.msky130_fd_pr__nfet_01v8[cgg] @m.xa4.msky130_fd_pr__nfet_01v8[vth]
save @m.xa5.msky130_fd_pr__nfet_01v8[id] @m.xa5.msky130_fd_pr__nfet_01v8[gm] @m.xa5.msky130_fd_pr__nfet_01v8[gds] @m.xa5.msky130_fd_pr__nfet_01v8[cgg] @m.xa5.msky130_fd_pr__nfet_01v8[vth]
save @m.xb1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xb1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xb1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xb1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xb1.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xb2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xb2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xb2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xb2.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xb2.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xb3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xb3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xb3.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xb3.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xb3.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xb4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xb4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xb4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xb4.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xb4.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xb5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xb5.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xb5.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xb5.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xb5.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xc1.msky130_fd_pr__pfet_01v8[id] @m.xc1.msky130_fd_pr__pfet_01v8[gm] @m.xc1.msky130_fd_pr__pfet_01v8[gds] @m.xc1.msky130_fd_pr__pfet_01v8[cgg] @m.xc1.msky130_fd_pr__pfet_01v8[vth]
save @m.xc2.msky130_fd_pr__pfet_01v8[id] @m.xc2.msky130_fd_pr__pfet_01v8[gm] @m.xc2.msky130_fd_pr__pfet_01v8[gds] @m.xc2.msky130_fd_pr__pfet_01v8[cgg] @m.xc2.msky130_fd_pr__pfet_01v8[vth]
save @m.xc3.msky130_fd_pr__pfet_01v8[id] @m.xc3.msky130_fd_pr__pfet_01v8[gm] @m.xc3.msky130_fd_pr__pfet_01v8[gds] @m.xc3.msky130_fd_pr__pfet_01v8[cgg] @m.xc3.msky130_fd_pr__pfet_01v8[vth]
save @m.xc4.msky130_fd_pr__pfet_01v8[id] @m.xc4.msky130_fd_pr__pfet_01v8[gm] @m.xc4.msky130_fd_pr__pfet_01v8[gds] @m.xc4.msky130_fd_pr__pfet_01v8[cgg] @m.xc4.msky130_fd_pr__pfet_01v8[vth]
save @m.xc5.msky130_fd_pr__pfet_01v8[id] @m.xc5.msky130_fd_pr__pfet_01v8[gm] @m.xc5.msky130_fd_pr__pfet_01v8[gds] @m.xc5.msky130_fd_pr__pfet_01v8[cgg] @m.xc5.msky130_fd_pr__pfet_01v8[vth]
save @m.xd1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xd1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xd1.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xd1.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xd2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xd2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xd2.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xd2.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xd3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xd3.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xd3.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xd3.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xd4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xd4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xd4.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xd4.msky130_fd_pr__pfet_01v8_lvt[vth]
op
let top = v(VDDP)
dc VGS 0 $&top 0.025
wrdata gmid_xa1.txt @m.xa1.msky130_fd_pr__nfet_01v8[id] @m.xa1.msky130_fd_pr__nfet_01v8[gm] @m.xa1.msky130_fd_pr__nfet_01v8[gds] @m.xa1.msky130_fd_pr__nfet_01v8[cgg] @m.xa1.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_xa2.txt @m.xa2.msky130_fd_pr__nfet_01v8[id] @m.xa2.msky130_fd_pr__nfet_01v8[gm] @m.xa2.msky130_fd_pr__nfet_01v8[gds] @m.xa2.msky130_fd_pr__nfet_01v8[cgg] @m.xa2.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_xa3.txt @m.xa3.msky130_fd_pr__nfet_01v8[id] @m.xa3.msky130_fd_pr__nfet_01v8[gm] @m.xa3.msky130_fd_pr__nfet_01v8[gds] @m.xa3.msky130_fd_pr__nfet_01v8[cgg] @m.xa3.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_xa4.txt @m.xa4.msky130_fd_pr__nfet_01v8[id] @m.xa4.msky130_fd_pr__nfet_01v8[gm] @m.xa4.msky130_fd_pr__nfet_01v8[gds] @m.xa4.msky130_fd_pr__nfet_01v8[cgg] @m.xa4.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_xa5.txt @m.xa5.msky130_fd_pr__nfet_01v8[id] @m.xa5.msky130_fd_pr__nfet_01v8[gm] @m.xa5.msky130_fd_pr__nfet_01v8[gds] @m.xa5.msky130_fd_pr__nfet_01v8[cgg] @m.xa5.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_xb1.txt @m.xb1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xb1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xb1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xb1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xb1.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata gmid_xb2.txt @m.xb2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xb2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xb2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xb2.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xb2.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata gmid_xb3.txt @m.xb3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xb3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xb3.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xb3.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xb3.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata gmid_xb4.txt @m.xb4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xb4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xb4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xb4.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xb4.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata gmid_xb5.txt @m.xb5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xb5.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xb5.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xb5.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xb5.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata gmid_xc1.txt @m.xc1.msky130_fd_pr__pfet_01v8[id] @m.xc1.msky130_fd_pr__pfet_01v8[gm] @m.xc1.msky130_fd_pr__pfet_01v8[gds] @m.xc1.msky130_fd_pr__pfet_01v8[cgg] @m.xc1.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_xc2.txt @m.xc2.msky130_fd_pr__pfet_01v8[id] @m.xc2.msky130_fd_pr__pfet_01v8[gm] @m.xc2.msky130_fd_pr__pfet_01v8[gds] @m.xc2.msky130_fd_pr__pfet_01v8[cgg] @m.xc2.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_xc3.txt @m.xc3.msky130_fd_pr__pfet_01v8[id] @m.xc3.msky130_fd_pr__pfet_01v8[gm] @m.xc3.msky130_fd_pr__pfet_01v8[gds] @m.xc3.msky130_fd_pr__pfet_01v8[cgg] @m.xc3.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_xc4.txt @m.xc4.msky130_fd_pr__pfet_01v8[id] @m.xc4.msky130_fd_pr__pfet_01v8[gm] @m.xc4.msky130_fd_pr__pfet_01v8[gds] @m.xc4.msky130_fd_pr__pfet_01v8[cgg] @m.xc4.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_xc5.txt @m.xc5.msky130_fd_pr__pfet_01v8[id] @m.xc5.msky130_fd_pr__pfet_01v8[gm] @m.xc5.msky130_fd_pr__pfet_01v8[gds] @m.xc5.msky130_fd_pr__pfet_01v8[cgg] @m.xc5.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_xd1.txt @m.xd1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xd1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xd1.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xd1.msky130_fd_pr__pfet_01v8_lvt[vth]
wrdata gmid_xd2.txt @m.xd2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xd2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xd2.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xd2.msky130_fd_pr__pfet_01v8_lvt[vth]
wrdata gmid_xd3.txt @m.xd3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xd3.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xd3.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xd3.msky130_fd_pr__pfet_01v8_lvt[vth]
wrdata gmid_xd4.txt @m.xd4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xd4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xd4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xd4.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xd4.msky130_fd_pr__pfet_01v8_lvt[vth]
.endc
.end
