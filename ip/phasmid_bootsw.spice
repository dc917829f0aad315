* phasmid_bootsw

.subckt phasmid_bootsw VDD VSS PH IN OUT

* nfets at L 0.18, 1.2 times as wide as at L 0.15: at L 0.15 the kit's ff model at -40 C stalls
* Newton at every fast edge, which made the whole modulator five times slower to simulate.

* local complement
XMIN PHB PH VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMIP PHB PH VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* main switch: Ron 40-50 Ohm over 0.3-1.3 V at ss_cold (tb/switch_ron.sp), Ron Cs1 0.07 ns
XMS OUT G IN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.18 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* bootstrap capacitor, 0.59 pF against the gate node's 63 fF: Vgs 1.63 V at tt, 1.76 V at ff_cold
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* charge to VDD while off
XMCT TOP G VDD TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB BOT PHB VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38

* gate held low while off; XMGP keeps XMGL's drain below VDD
XMGP G VDD GX VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMGL GX PHB VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38

* capacitor across gate and input while on
XMPASS G P TOP TOP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN2 BOT G IN VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18

* pass device: off from VDD, triggered by PH, then held on from the gate
* XMKEEP lets P follow BOT up to 1.3 V, where XMTRIG alone would stop near VDD - Vt and leave
* XMPASS with more than VDD across its gate at ss_cold.
XMPOFF P PH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIG P PH BOT VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMKEEP P G BOT VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends phasmid_bootsw
