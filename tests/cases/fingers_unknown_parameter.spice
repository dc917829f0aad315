* a transistor with a stress parameter that merging would drop; written for tests/test_merge_fingers.py
.subckt fingers VSS A G
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1 sa=0.3
.ends fingers
