* extracted_garbled.spice    A finger without its width
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 l=0.15
X4 A B sky130_fd_pr__res_generic_po w=6 l=2
.ends cell
