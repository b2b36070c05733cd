* ---------------------------------------------------------------------------
* gumbal_core.spice    CG and CS stages with trimmed degeneration
* ---------------------------------------------------------------------------
* Fingers are 5 um wide (10 um in the MOS capacitors). Junction areas
* follow the usual shared-diffusion count: drain strips int((nf+1)/2),
* source strips int((nf+2)/2), 0.29 um long.
* Every res_generic_po carries its two contact heads in r, because the
* kit's model holds the body alone: 152 ohm a poly contact and floor(w/0.34)
* contacts an end, as drawn.

.subckt gumbal_core RFIN CGOUT CSOUT SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS
+ TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* ---------------------------------------------------------------------------
* Common-gate path
* ---------------------------------------------------------------------------
* 1.2 mA in moderate inversion for gm + gmb near 21 mS, Rin near 48 ohm
XMcg    CGMID CGBIAS RFIN VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+       ad=29 as=30.45 pd=211.6 ps=222.2

* Cascode, gate at VDD through its filter. It takes the R_cg term out of
* Rin. Narrower than the CG, because its drain capacitance sets most of the
* CG path delay.
XMcgc   CGOUT CGCAS CGMID VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+       ad=17.4 as=18.85 pd=127 ps=137.5

* R_cg 240 ohm, seven 1.68 kohm units in parallel. A larger R_cg raised the
* CG path gain past what the CS can follow within its headroom at
* ss_hot_rclow.
XRcg1   VDD CGOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcg2   VDD CGOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcg3   VDD CGOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcg4   VDD CGOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcg5   VDD CGOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcg6   VDD CGOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcg7   VDD CGOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76

* Delay equaliser on the CS drain. The cascoded CG path is now the slower
* one, so the CS side gets the extra delay.
XCeq    CSOUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* MOS decoupling of the CG gate, 5 pF for under 5 percent feedthrough
XCcgdec VSS CGBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=1 nf=60
+       ad=87 as=89.9 pd=617.4 ps=638

* cascode gate decoupling, 1.3 pF
XCcasdec VSS CGCAS VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16
+       ad=23.2 as=26.1 pd=164.6 ps=185.2

* ---------------------------------------------------------------------------
* CG current sink
* ---------------------------------------------------------------------------
* The 155 ohm source resistor is what the stack leaves at ss_hot_rclow after
* the CG and sink margins. L = 0.15 gives the Vdsat of a 200 um, 0.25 um
* sink from half its drain and overlap capacitance at RFIN; the source
* resistor keeps its output resistance near 3 kohm.
XMsink  RFIN SINKBIAS SINKSRC VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.4
XRsink  SINKSRC VSS sky130_fd_pr__res_generic_po w=4 l=10.43 r=27.64

* ---------------------------------------------------------------------------
* Common-source path
* ---------------------------------------------------------------------------
* 5 pF DC block, 20 times the CS input; bottom plate (c1) on the gate side
XCblock RFIN CSGATE sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XRcsg   CSBIAS CSGATE VSS sky130_fd_pr__res_high_po w=0.35 l=19.3

* gm near 74 mS at 7 mA, as wide as the 0.9 pF input budget allows. L stays
* at 0.15 because gamma and flicker both rise with L on this device.
XMcs    CASSRC CSGATE CSSRC VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64
+       ad=46.4 as=47.85 pd=338.56 ps=349.14

* cascode holds the CS Miller capacitance near 2 Cgd
XMcas   CSOUT CASBIAS CASSRC VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48
+       ad=34.8 as=36.25 pd=253.92 ps=264.5

* R_cs 112 ohm, fifteen units, n = 2.14
XRcs1   VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs2   VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs3   VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs4   VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs5   VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs6   VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs7   VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs8   VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs9   VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs10  VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs11  VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs12  VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs13  VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs14  VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76
XRcs15  VDD CSOUT sky130_fd_pr__res_generic_po w=1.5 l=48.09 r=76

* ---------------------------------------------------------------------------
* Degeneration and trim
* ---------------------------------------------------------------------------
* Every segment is one 34 ohm unit, 16 ohm of body and 18 ohm of heads.
* Seven in parallel form the fixed branch, which holds the step from code 0
* to 1 under 0.35 dB. A branch of weight k is k units and a switch of k
* times 60 um, so the branch conductances stay binary. The switches are
* twice the first cut's, so that they stay a small share of each branch at
* 85 C and the trim keeps its reach at the hot corners.
XRf1    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XRf2    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XRf3    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XRf4    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XRf5    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XRf6    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XRf7    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88

* weight 1
XR0a    CSSRC SEG0 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XMsw0   SEG0 SWG0 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+       ad=8.7 as=10.15 pd=63.48 ps=74.06

* weight 2
XR1a    CSSRC SEG1 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR1b    CSSRC SEG1 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XMsw1   SEG1 SWG1 VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+       ad=17.4 as=18.85 pd=127 ps=137.5

* weight 4
XR2a    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR2b    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR2c    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR2d    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XMsw2   SEG2 SWG2 VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48
+       ad=34.8 as=36.25 pd=253.9 ps=264.5

* weight 8
XR3a    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3b    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3c    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3d    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3e    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3f    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3g    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3h    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XMsw3   SEG3 SWG3 VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96
+       ad=69.6 as=71.05 pd=507.8 ps=518.4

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

.ends gumbal_core
