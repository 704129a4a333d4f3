* small subcircuits for kit.subckt_inner_nodes

.subckt latch_cell CLK D Q VGND VPWR
* master stage
X1 n1 CLK D
+ vgnd sky130_fd_pr__nfet_01v8 w=420000u l=150000u
M2 n1 clkb VPWR VPWR pmos w=1u l=0.15u
C1 n2 VGND 1f
C2 n2 0 0.5f
R1 n1 n2 100
X3 Q n2 VGND VGND sky130_fd_pr__nfet_01v8 w=650000u
+ l=150000u
.ends

.subckt bipolar_cell a y
Q1 a y n1 npn
R1 n1 y 1k
.ends

.subckt commented_cell a y
X1 a n3
* a comment between an element line and its continuation
+ y y sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt open_cell a y
R1 a n1 1k
R2 n1 y 1k
