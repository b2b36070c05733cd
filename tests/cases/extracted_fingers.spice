* extracted_fingers.spice    Three fingers, a swapped finger and two resistors
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=30 ps=40 w=5 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=100 pd=200 as=300 ps=400 w=5 l=0.15
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=0.15
X4 A B sky130_fd_pr__res_generic_po w=6 l=2
X5 A VSS sky130_fd_pr__res_generic_po w=1.5 l=48.09
C0 A VSS 1.5f
.ends cell
