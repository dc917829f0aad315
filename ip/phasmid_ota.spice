* phasmid_ota
.subckt phasmid_ota VDD VSS INP INN OUTP OUTN CMI VBN VBNC VBP VBPC fingers=32

* tail, twice 'fingers' fingers of the bias replica: 8 uA a finger fast, 1 uA slow; 256 uA fast at 32
* VSD 0.61 V against VDSAT 0.14 V at ss, -40 C, 1.62 V (ota_fast, x_ss_cold of tb/crossings.toml)
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w={8*fingers} l=1 nf={2*fingers} ad={2*fingers} as={2*fingers+0.32} pd={9*fingers} ps={9*fingers+8.16}

* input pair, bulk on the tail, 2 rows of 5 fingers of 15 um each; at 32 fingers gm/ID 11 and
* gm 1.3 mS at ss_hot. Wider pairs settled a little faster at the same current but took int2's
* pair (a quarter of the current) into triode at ff, 125 C, 1.62 V in slow mode.
XMIP FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=10 ad=37.5 as=38.7 pd=155 ps=185.16
XMIN FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=10 ad=37.5 as=38.7 pd=155 ps=185.16

* sinks, 'fingers' fingers each: half on VBN, half on the CMFB; VDS 0.22-0.34 V fast
XMSP FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w={2*fingers} l=1 nf={fingers} ad={0.5*fingers+0.08} as={0.5*fingers+0.08} pd={2.58*fingers+0.72} ps={2.58*fingers+0.72}
XMSN FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w={2*fingers} l=1 nf={fingers} ad={0.5*fingers+0.08} as={0.5*fingers+0.08} pd={2.58*fingers+0.72} ps={2.58*fingers+0.72}
XMCP FP CMI VSS VSS sky130_fd_pr__nfet_01v8 w={2*fingers} l=1 nf={fingers} ad={0.5*fingers+0.08} as={0.5*fingers+0.08} pd={2.58*fingers+0.72} ps={2.58*fingers+0.72}
XMCN FN CMI VSS VSS sky130_fd_pr__nfet_01v8 w={2*fingers} l=1 nf={fingers} ad={0.5*fingers+0.08} as={0.5*fingers+0.08} pd={2.58*fingers+0.72} ps={2.58*fingers+0.72}

* NMOS cascodes, short for the fold pole: gm/gds 65 at ss_hot
XMNP OUTP VBNC FP VSS sky130_fd_pr__nfet_01v8 w={1.2*fingers} l=0.5 nf={fingers} ad={0.3*fingers+0.048} as={0.3*fingers+0.048} pd={1.8*fingers-0.42} ps={1.8*fingers-0.42}
XMNN OUTN VBNC FN VSS sky130_fd_pr__nfet_01v8 w={1.2*fingers} l=0.5 nf={fingers} ad={0.3*fingers+0.048} as={0.3*fingers+0.048} pd={1.8*fingers-0.42} ps={1.8*fingers-0.42}

* sources, 'fingers' fingers: half the tail, so the slew is symmetric
XMSRP PP VBP VDD VDD sky130_fd_pr__pfet_01v8 w={4*fingers} l=1 nf={fingers} ad={fingers+0.16} as={fingers+0.16} pd={4.58*fingers+2.72} ps={4.58*fingers+2.72}
XMSRN PN VBP VDD VDD sky130_fd_pr__pfet_01v8 w={4*fingers} l=1 nf={fingers} ad={fingers+0.16} as={fingers+0.16} pd={4.58*fingers+2.72} ps={4.58*fingers+2.72}

* PMOS cascodes, lvt so that VBPC stays above ground at ss_cold
XMPP OUTP VBPC PP VDD sky130_fd_pr__pfet_01v8_lvt w={10*fingers} l=1 nf={fingers} ad={2.5*fingers+0.4} as={2.5*fingers+0.4} pd={11*fingers+1.58} ps={11*fingers+1.58}
XMPN OUTN VBPC PN VDD sky130_fd_pr__pfet_01v8_lvt w={10*fingers} l=1 nf={fingers} ad={2.5*fingers+0.4} as={2.5*fingers+0.4} pd={11*fingers+1.58} ps={11*fingers+1.58}
.ends
