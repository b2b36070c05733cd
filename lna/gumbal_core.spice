* ---------------------------------------------------------------------------
* gumbal_core.spice    CG and CS stages with trimmed degeneration
* ---------------------------------------------------------------------------
* Fingers are 5 um wide. Junction areas follow the usual shared-diffusion
* count: drain strips int((nf+1)/2), source strips int((nf+2)/2), 0.29 um long.

.subckt gumbal_core RFIN CGOUT CSOUT SINKBIAS CGBIAS CSBIAS CASBIAS
+ TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* ---------------------------------------------------------------------------
* Common-gate path
* ---------------------------------------------------------------------------
* gm + gmb near 23 mS at 1.8 mA for Rin near 45 ohm; no wider, because its
* source junction and Cgs load RFIN
XMcg    CGOUT CGBIAS RFIN VSS sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18
+       ad=13.05 as=14.5 pd=95.22 ps=105.8

* 250 ohm, the most that keeps the CG in saturation at ss_hot_rclow
XRcg    VDD CGOUT sky130_fd_pr__res_generic_po w=4 l=20.46

* delay equaliser, matches the cascode source and Cgd feedforward of the
* CS path
XCeq    CGOUT VSS sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09

* 2 pF decoupling, also the capacitor of the CG gate bias filter
XCcgdec CGBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ---------------------------------------------------------------------------
* CG current sink
* ---------------------------------------------------------------------------
* L = 0.25 for output resistance and the lowest threshold. The 200 ohm
* source resistor takes most of the headroom, so that the sink adds near
* Rs/200 to F - 1, and the gate stays below 1.3 V at ss_hot_rclow.
XMsink  RFIN SINKBIAS SINKSRC VSS sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
XRsink  SINKSRC VSS sky130_fd_pr__res_generic_po w=4 l=16.4

* ---------------------------------------------------------------------------
* Common-source path
* ---------------------------------------------------------------------------
* 5 pF DC block, 20 times the CS input; bottom plate (c1) on the gate side
XCblock RFIN CSGATE sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XRcsg   CSBIAS CSGATE VSS sky130_fd_pr__res_high_po w=0.35 l=19.3

* gm near 80 mS at 7 mA, as wide as the 0.9 pF input budget allows; L stays
* at 0.15 because gamma and flicker both rise with L on this device
XMcs    CASSRC CSGATE CSSRC VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64
+       ad=46.4 as=47.85 pd=338.56 ps=349.14

* cascode holds the CS Miller capacitance near 2 Cgd
XMcas   CSOUT CASBIAS CASSRC VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48
+       ad=34.8 as=36.25 pd=253.92 ps=264.5

* 85 ohm, n = Rcg/Rcs = 2.9, sets the CS path gain equal to the CG path
XRcs    VDD CSOUT sky130_fd_pr__res_generic_po w=8 l=14.0

* ---------------------------------------------------------------------------
* Degeneration and trim
* ---------------------------------------------------------------------------
* Every segment is one 39 ohm unit. Six in parallel form the fixed branch.
* A branch of weight k is k units and a switch of k times 30 um, so the
* branch conductances stay binary. Code 8 gives 3.6 ohm.
XRf1    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=4.81
XRf2    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=4.81
XRf3    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=4.81
XRf4    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=4.81
XRf5    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=4.81
XRf6    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=4.81

* weight 1
XR0a    CSSRC SEG0 sky130_fd_pr__res_generic_po w=6 l=4.81
XMsw0   SEG0 SWG0 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
+       ad=4.35 as=5.8 pd=31.74 ps=42.32

* weight 2
XR1a    CSSRC SEG1 sky130_fd_pr__res_generic_po w=6 l=4.81
XR1b    CSSRC SEG1 sky130_fd_pr__res_generic_po w=6 l=4.81
XMsw1   SEG1 SWG1 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+       ad=8.7 as=10.15 pd=63.48 ps=74.06

* weight 4
XR2a    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=4.81
XR2b    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=4.81
XR2c    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=4.81
XR2d    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=4.81
XMsw2   SEG2 SWG2 VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+       ad=17.4 as=18.85 pd=126.96 ps=137.54

* weight 8
XR3a    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=4.81
XR3b    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=4.81
XR3c    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=4.81
XR3d    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=4.81
XR3e    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=4.81
XR3f    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=4.81
XR3g    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=4.81
XR3h    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=4.81
XMsw3   SEG3 SWG3 VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48
+       ad=34.8 as=36.25 pd=253.92 ps=264.5

* ---------------------------------------------------------------------------
* Trim switch gate filters
* ---------------------------------------------------------------------------
* 20 kohm and 0.5 pF hold each switch gate at AC ground, so the pin driver
* stays out of the degeneration network
XRt0    TRIM0 SWG0 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XRt1    TRIM1 SWG1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XRt2    TRIM2 SWG2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XRt3    TRIM3 SWG3 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XCt0    SWG0 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCt1    SWG1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCt2    SWG2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCt3    SWG3 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Poly to substrate at 0.106 fF/um2, MIM bottom plate at 0.015 fF/um2, and
* routing. They go when the cell is drawn and extracted.
Cw_rfin    RFIN    VSS 25f
Cw_cgout   CGOUT   VSS 20f
Cw_csout   CSOUT   VSS 20f
Cw_csgate  CSGATE  VSS 45f
Cw_cssrc   CSSRC   VSS 50f
Cw_cassrc  CASSRC  VSS 10f
Cw_sinksrc SINKSRC VSS 8f
Cw_seg0    SEG0    VSS 3f
Cw_seg1    SEG1    VSS 6f
Cw_seg2    SEG2    VSS 12f
Cw_seg3    SEG3    VSS 24f

.ends gumbal_core
