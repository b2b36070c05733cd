* ---------------------------------------------------------------------------
* gumbal_core.spice    CG and CS stages with trimmed degeneration
* ---------------------------------------------------------------------------
* Fingers are 5 um wide (4 um in the CG cascode, 10 um in the MOS
* capacitors and trim switches). Junction areas follow the usual
* shared-diffusion count, drain strips int((nf+1)/2) and source strips
* int((nf+2)/2), 0.29 um long, counted over each run of the drawn CG and
* CS row. That row holds 40 um units (S G S G SS G SS G S G S), so the CG
* has 25 source strips, its cascode 20 and the CS and its cascode 38.
* Every res_generic_po carries its two contact heads in r, because the
* kit's model holds the body alone: 152 ohm a poly contact and floor(w/0.34)
* contacts an end, as drawn.

.subckt gumbal_core RFIN CGOUT CSOUT SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS
+ TRIM3 TRIM2 TRIM1 TRIM0 HALF VDD VSS

* ---------------------------------------------------------------------------
* Common-gate path
* ---------------------------------------------------------------------------
* 1.2 mA in moderate inversion for gm + gmb near 21 mS, Rin near 48 ohm
XMcg    CGMID CGBIAS RFIN VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+       ad=29 as=36.25 pd=211.6 ps=264.5

* Cascode, gate at VDD through its filter. It takes the R_cg term out of
* Rin. Narrower than the CG, because its drain capacitance sets most of the
* CG path delay. Each unit has six 4 um fingers under the CG unit's eight.
* With 3 um fingers the narrow-width threshold cost 0.2 dB of CG path gain
* and 1.6 degrees at ss_cold.
XMcgc   CGOUT CGCAS CGMID VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=30
+       ad=17.4 as=23.2 pd=128.7 ps=171.6

* R_cg 240 ohm, fourteen 3.36 kohm units in parallel. A larger R_cg raised
* the CG path gain past what the CS can follow within its headroom at
* ss_hot_rclow. The loads are half-width units, so that R_cs can be set in
* finer steps than the revision 2 units allowed.
XRcg1   VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg2   VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg3   VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg4   VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg5   VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg6   VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg7   VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg8   VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg9   VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg10  VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg11  VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg12  VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg13  VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcg14  VDD CGOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152

* Delay equaliser on the CS drain, about 80 fF. The cascoded CG path is
* the slower one, so the CS side gets the extra delay. The wider CS
* cascode and the larger R_cs of revision 3 already add most of it.
XCeq    CSOUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0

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
* 6.5 pF DC block, bottom plate (c1) on the gate side. It is above the 20
* times the CS input that the divider needs, because the CS-path gain that
* it returns pays for the cascode-source capacitor below. A larger block
* puts more bottom plate on CSGATE, which costs S11 at ff_hot_rchigh
* (10 pF drawn gave -7.88 dB there).
XCblock RFIN CSGATE sky130_fd_pr__cap_mim_m3_1 w=57.0 l=57.0
XRcsg   CSBIAS CSGATE VSS sky130_fd_pr__res_high_po w=0.35 l=19.3

* gm near 74 mS at 7 mA, as wide as the 0.9 pF input budget allows. L stays
* at 0.15 because gamma and flicker both rise with L on this device.
XMcs    CASSRC CSGATE CSSRC VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64
+       ad=46.4 as=55.1 pd=338.56 ps=402.04

* The cascode holds the CS Miller capacitance near 2 Cgd. It is as wide
* as the CS, because at the fast corners the CS output resistance falls to
* about 65 ohm and takes a share of the signal current from a narrower
* cascode's source, which widened the balance spread over the corners.
XMcas   CSOUT CASBIAS CASSRC VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64
+       ad=46.4 as=55.1 pd=338.56 ps=402.04

* 180 fF delay at the cascode source, top plate on CASSRC. The pole there
* is set by the cascode's own gm, which falls at the cold corners where the
* CG path lags most, so it buys more phase per dB of CS gain than a larger
* CSOUT capacitor. It also lowers the CS Miller capacitance at 2.5 GHz.
XCcas   CASSRC VSS sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3

* R_cs 120 ohm, twenty-eight units, n = 2.0. The lower n of revision 3
* moves the balance points of the fast corners into the trim range, and
* the cascode keeps its margin at ss_hot_rclow.
XRcs1   VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs2   VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs3   VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs4   VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs5   VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs6   VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs7   VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs8   VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs9   VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs10  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs11  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs12  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs13  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs14  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs15  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs16  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs17  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs18  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs19  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs20  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs21  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs22  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs23  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs24  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs25  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs26  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs27  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152
XRcs28  VDD CSOUT sky130_fd_pr__res_generic_po w=0.75 l=46.26 r=152

* ---------------------------------------------------------------------------
* Degeneration and trim
* ---------------------------------------------------------------------------
* Every segment is one 34 ohm unit, 16 ohm of body and 18 ohm of heads.
* The fixed branch holds four units' conductance while HALF is high, the
* fewest that keep the step from code 0 to 1 under 0.75 dB, so that the
* range reaches the balance points of the cold corners. It is three units
* and a two-unit series branch, and the switched half-weight pair gives
* the last half unit, so a trial with HALF low sits half a step lower. A
* branch of weight k is k units and a switch of k times 120 um. The
* switches are twice those of revision 2, because their on-resistance
* limits the reach of the high codes at 85 C. gumbal_bias copies the whole
* network at 1:40, so the CS current holds over the codes.

XRf1    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XRf2    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XRf3    CSSRC VSS sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XRf4a   CSSRC FIXMID sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XRf4b   FIXMID VSS sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88

* half weight, two units in series. Its switch is that of weight 1, so its
* share of the branch is half theirs and the held level sits within 0.06
* of a step of four fixed units at tt.
XRha    CSSRC HALFMID sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XRhb    HALFMID SEGH sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XMswh   SEGH SWGH VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12
+       ad=17.4 as=20.3 pd=123.48 ps=144.06

* weight 1
XR0a    CSSRC SEG0 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XMsw0   SEG0 SWG0 VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12
+       ad=17.4 as=20.3 pd=123.48 ps=144.06

* weight 2
XR1a    CSSRC SEG1 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR1b    CSSRC SEG1 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XMsw1   SEG1 SWG1 VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24
+       ad=34.8 as=37.7 pd=246.96 ps=267.54

* weight 4
XR2a    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR2b    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR2c    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR2d    CSSRC SEG2 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XMsw2   SEG2 SWG2 VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=48
+       ad=69.6 as=72.5 pd=493.92 ps=514.5

* weight 8
XR3a    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3b    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3c    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3d    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3e    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3f    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3g    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XR3h    CSSRC SEG3 sky130_fd_pr__res_generic_po w=6 l=2.0 r=17.88
XMsw3   SEG3 SWG3 VSS VSS sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=96
+       ad=139.2 as=142.1 pd=987.84 ps=1008.42

* ---------------------------------------------------------------------------
* Trim switch gate filters
* ---------------------------------------------------------------------------
* 20 kohm and 0.5 pF hold each switch gate at AC ground, so the pin driver
* stays out of the degeneration network
XRt0    TRIM0 SWG0 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XRt1    TRIM1 SWG1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XRt2    TRIM2 SWG2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XRt3    TRIM3 SWG3 VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XRth    HALF SWGH VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XCt0    SWG0 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCt1    SWG1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCt2    SWG2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCt3    SWG3 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCth    SWGH VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends gumbal_core
