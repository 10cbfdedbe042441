* a small extracted netlist: the pfet's two fingers are drawn 2 and 1.5 um wide (one device: one
* model, length, gate, bulk and pair of nets), which merge_fingers must refuse; the nfet's fingers are
* of one width
.subckt inv a y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 vdd a y vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
C0 y vss 1.2e-15
.ends inv
