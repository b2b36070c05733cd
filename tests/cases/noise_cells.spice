* ---------------------------------------------------------------------------
* noise_cells.spice    Core netlist for the noise breakdown tests
* ---------------------------------------------------------------------------
* gumbal_core, extracted by the project
.subckt gumbal_core RFIN CGOUT CSOUT SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
X6 cgmid CGBIAS RFIN VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
X10 cssrc csgate cassrc VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64
X11 VDD CGOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
X23 cssrc VSS sky130_fd_pr__res_generic_po w=6 l=2 r=17.88
Rfloat0 net_1 0 1e15
.ends gumbal_core
