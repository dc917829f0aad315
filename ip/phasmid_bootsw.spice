* phasmid_bootsw

.subckt phasmid_bootsw VDD VSS PH IN OUT

* local complement
XMIN PHB PH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP PHB PH VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* main switch: Ron 44-54 Ohm over 0.3-1.3 V at ss_cold (tb/switch_ron.sp), Ron Cs1 0.07 ns
XMS OUT G IN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bootstrap capacitor, 0.59 pF against the gate node's 47 fF: Vgs 1.67 V at tt, 1.81 V at ff_cold
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* charge to VDD while off
XMCT TOP G VDD TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB BOT PHB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate held low while off; XMGP keeps XMGL's drain below VDD
XMGP G VDD GX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGL GX PHB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* capacitor across gate and input while on
XMPASS G P TOP TOP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN2 BOT G IN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass device: off from VDD, triggered by PH, then held on from the gate
* XMKEEP lets P follow BOT up to 1.3 V, where XMTRIG alone would stop near VDD - Vt and leave
* XMPASS with more than VDD across its gate at ss_cold.
XMPOFF P PH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIG P PH BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKEEP P G BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phasmid_bootsw
