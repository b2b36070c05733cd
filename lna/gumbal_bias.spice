* ---------------------------------------------------------------------------
* gumbal_bias.spice    Constant-gm bias, replicas and enable
* ---------------------------------------------------------------------------
* Fingers are 5 um wide unless noted, junction areas as in gumbal_core.
* A mirror unit is one pfet finger, w=20 l=2, at 5 uA. L = 2 holds the
* mirror ratios within a few percent from 1.62 to 1.98 V.
* Every res_generic_po carries its two contact heads in r, because the
* kit's model holds the body alone: 152 ohm a poly contact and floor(w/0.34)
* contacts an end, as drawn.

.subckt gumbal_bias IBIAS EN SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS SFGATE
+ SFSINK TRIM3 TRIM2 TRIM1 TRIM0 HALF VDD VSS

* ---------------------------------------------------------------------------
* Enable logic
* ---------------------------------------------------------------------------
* EN to ENB, minimum inverters
XMen1n   ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen1p   ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* ENB to ENH, gates of the pfet clamps
XMen2n   ENH ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen2p   ENH ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* CG cascode gate driver, no DC load
XMcgdn   CGDRIVE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcgdp   CGDRIVE ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower gate driver, its own inverter to keep the RF nets apart
XMsfdn   SFDRIVE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsfdp   SFDRIVE ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------
* 10 uA per branch, K = 4. The nfets run near weak inversion, at the CG's
* inversion level, so that the CG gm follows 1/Rcore over process and
* temperature as the core's does. L = 8 keeps drain-induced threshold shift
* out of the 55 mV across Rcore, which would otherwise move the current with
* the supply.
XMcore1  NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=8 nf=6
+        ad=13.92 as=16.24 pd=98.74 ps=115.2
XMcore2  PBIAS NBIAS CORESRC VSS sky130_fd_pr__nfet_01v8 w=96 l=8 nf=6
+        ad=13.92 as=16.24 pd=98.74 ps=115.2
XMcore3  PBIAS NBIAS CORESRC VSS sky130_fd_pr__nfet_01v8 w=96 l=8 nf=6
+        ad=13.92 as=16.24 pd=98.74 ps=115.2
XMcore4  PBIAS NBIAS CORESRC VSS sky130_fd_pr__nfet_01v8 w=96 l=8 nf=6
+        ad=13.92 as=16.24 pd=98.74 ps=115.2
XMcore5  PBIAS NBIAS CORESRC VSS sky130_fd_pr__nfet_01v8 w=96 l=8 nf=6
+        ad=13.92 as=16.24 pd=98.74 ps=115.2

* 5.7 kohm, the same poly as the core resistors
XRcore   CORESRC VSS sky130_fd_pr__res_generic_po w=1 l=108.77 r=152

* two units per branch
XMcorep1 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2
+        ad=5.8 as=11.6 pd=40.58 ps=81.16
XMcorep2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2
+        ad=5.8 as=11.6 pd=40.58 ps=81.16

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* While NBIAS is low, the weak pull-up holds KICK high and XMkick pulls
* PBIAS down. Once the core runs, XMsense holds KICK near VSS. The pull-up
* is gated by ENB, so the circuit also starts when EN rises with VDD.

* about 1 uA when on
XMweak   KICK ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* many times the pull-up, so KICK stays below 20 mV when running, also
* with NBIAS near the threshold
XMsense  KICK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4
+        ad=2.9 as=4.35 pd=11.16 ps=16.74

* long enough to keep its leakage out of PBIAS
XMkick   PBIAS KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* CG sink replica
* ---------------------------------------------------------------------------
* 24 units, 120 uA for 1:10 of the sink
XMsinkp  SINKREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=2 nf=24
+        ad=69.6 as=72.5 pd=493.9 ps=514.5

* two 5 um fingers at the sink's length and density, 1:10. A single 2.2 um
* finger sat at another threshold from the sink's 5 um fingers, and its
* mismatch set most of the spread of the balance point over the samples.
XMsinkr  SINKREF SINKREF SINKREFSRC VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+        ad=1.45 as=2.9 pd=10.58 ps=21.16

* 1.82 kohm, 11.7 x 155 ohm. It is above the 10 of the width ratio,
* because the sink's drain sits lower than the diode's, so that the sink
* runs near 1.15 mA at tt as in revision 2.
XRsinkr  SINKREFSRC VSS sky130_fd_pr__res_generic_po w=2 l=70.99 r=60.8

* ---------------------------------------------------------------------------
* Low-density pfet reference
* ---------------------------------------------------------------------------
* 10 uA from a core copy into a pfet diode at a quarter of the mirror
* density, so that the CG gate replica pfet runs near weak inversion and
* keeps its saturation voltage low under the CG gate
XMlown   PBLOW NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=8 nf=6
+        ad=13.92 as=16.24 pd=98.74 ps=115.2
XMlowp   PBLOW PBLOW VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=8
+        ad=23.2 as=29 pd=169.3 ps=211.6

* ---------------------------------------------------------------------------
* CG gate and input-level replica
* ---------------------------------------------------------------------------
* The pfet alone sets the current. A one-finger CG copy (1:43.5) stands on
* 16 kohm, 43.5 x (155 + 213) ohm, so that RFREF sits at the sink drop plus
* its saturation voltage and margin, and tracks I R over the corners.
XMcgp    CGREF PBLOW VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=2 nf=24
+        ad=69.6 as=72.5 pd=493.9 ps=514.5
XMcgr    CGREF CGREF RFREF VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 nf=1
+        ad=1.334 as=1.334 pd=9.78 ps=9.78
XRrfref  RFREF VSS sky130_fd_pr__res_generic_po w=2 l=643.18 r=60.8

* ---------------------------------------------------------------------------
* CS replica
* ---------------------------------------------------------------------------
* 36 units, 1:40 of the 7 mA CS
XMcsp    CSREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=720 l=2 nf=36
+        ad=104.4 as=110.2 pd=730.4 ps=771

* cascode copy, 1:40 of the 320 um cascode, closes the diode loop so that
* the CS copy drain sits at CASSRC as in the core
XMcsc    CSREF CASBIAS CSREFD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+        ad=1.16 as=2.32 pd=8.58 ps=17.16

* CS copy, 1:40, in 4 um fingers
XMcsr    CSREFD CSREF CSREFSRC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+        ad=1.16 as=2.32 pd=8.58 ps=17.16

* The core's degeneration at 40 times, switched by the same trim word and
* HALF, so that the CS gate follows the code and the CS current does not.
* Fixed branch 389 ohm (3.5 units), half-weight branch 2720 ohm, weight-k
* branches 1360/k ohm, each with a 1:40 copy of its switch. The gates take
* the pins directly, because no RF reaches them.
XRcsfix  CSREFSRC VSS sky130_fd_pr__res_generic_po w=2 l=13.23 r=60.8
XRcssh   CSREFSRC CSREFSEGH sky130_fd_pr__res_generic_po w=2 l=107.31 r=60.8
XMcsswh  CSREFSEGH HALF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+        ad=0.87 as=0.87 pd=6.58 ps=6.58
XRcss0   CSREFSRC CSREFSEG0 sky130_fd_pr__res_generic_po w=2 l=52.43 r=60.8
XMcssw0  CSREFSEG0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+        ad=0.87 as=0.87 pd=6.58 ps=6.58
XRcss1   CSREFSRC CSREFSEG1 sky130_fd_pr__res_generic_po w=2 l=24.99 r=60.8
XMcssw1  CSREFSEG1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1
+        ad=1.74 as=1.74 pd=12.58 ps=12.58
XRcss2   CSREFSRC CSREFSEG2 sky130_fd_pr__res_generic_po w=2 l=11.27 r=60.8
XMcssw2  CSREFSEG2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
+        ad=1.74 as=3.48 pd=12.58 ps=25.16
XRcss3   CSREFSRC CSREFSEG3 sky130_fd_pr__res_generic_po w=2 l=4.41 r=60.8
XMcssw3  CSREFSEG3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+        ad=3.48 as=5.22 pd=25.16 ps=37.74

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* 9 units, 45 uA
XMcasp   CASREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=2 nf=9
+        ad=29 as=29 pd=202.9 ps=202.9

* 2 um at the density of the 320 um cascode
XMcasr   CASREF CASREF CASREFSRC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+        ad=0.580 as=0.580 pd=4.58 ps=4.58

* 7.3 kohm puts CASSRC near 0.34 V. With the core current, I*R follows the
* core overdrive and so the CS saturation voltage. It is 5 percent above
* revision 2, because the CS source sits 45 mV higher at code 0.
XRcasr   CASREFSRC VSS sky130_fd_pr__res_generic_po w=1 l=141 r=152

* ---------------------------------------------------------------------------
* Follower sink replica
* ---------------------------------------------------------------------------
* IBIAS diode, four 2 um fingers at 5 uA each
XMibd    IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4
+        ad=1.16 as=1.74 pd=9.16 ps=13.74

* two fingers, 10 uA
XMibm    SFPGATE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
+        ad=0.58 as=1.16 pd=4.58 ps=9.16

* two units in, 12.6 out, for 2 mA in each follower with its 1:32 sink.
* The followers take 0.3 mA more than the plan, because at 2.45 GHz their
* noise is a third of the CS device's and the power row leaves 2.7 mW.
XMsfpd   SFPGATE SFPGATE VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2
+        ad=5.8 as=11.6 pd=40.58 ps=81.16
XMsfp    SFREF SFPGATE VDD VDD sky130_fd_pr__pfet_01v8 w=252 l=2 nf=11
+        ad=39.86 as=39.86 pd=278.4 ps=278.4

* 1:32 of the follower sink at its length and density
XMsfr    SFREF SFREF SFREFSRC VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.25 nf=1
+        ad=1.087 as=1.087 pd=8.08 ps=8.08

* 4.8 kohm, 32 x 150 ohm
XRsfr    SFREFSRC VSS sky130_fd_pr__res_generic_po w=2 l=191.2 r=60.8

* ---------------------------------------------------------------------------
* Disable clamps
* ---------------------------------------------------------------------------
* minimum switches, they carry only the node charge (and the outside
* 20 uA on IBIAS)
XMoffnb  NBIAS   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffkk  KICK    ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffsk  SINKREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffcg  CGREF   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffcs  CSREF   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffca  CASREF  ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffsf  SFREF   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffib  IBIAS   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffpb  PBIAS   ENH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffpl  PBLOW   ENH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffsp  SFPGATE ENH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Output filters
* ---------------------------------------------------------------------------
* Corners at ss_cold, with the loads that the core and followers hang on
* each line, are 0.85 to 1.05 MHz. MIM bottom plates go to VSS.

* 100 kohm and 1.2 pF
XRfsink  SINKREF SINKBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=99.6
XCfsink  SINKBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35

* 15 kohm and 1 pF, because the 20 kohm and 5 pF in the core already
* set most of this corner
XRfcs    CSREF CSBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=14.1
XCfcs    CSBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

XRfcas   CASREF CASBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=99.6
XCfcas   CASBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35

XRfsf    SFREF SFSINK VSS sky130_fd_pr__res_high_po w=0.35 l=99.6
XCfsf    SFSINK VSS sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35

* 32 kohm into the 5 pF that the core places on CGBIAS
XRfcg    CGREF CGBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=31.7

* 120 kohm into the 1.3 pF that the core places on CGCAS
XRfcgc   CGDRIVE CGCAS VSS sky130_fd_pr__res_high_po w=0.35 l=119

* 60 kohm and 1 pF
XRfsg    SFDRIVE SFGATE VSS sky130_fd_pr__res_high_po w=0.35 l=59.4
XCfsg    SFGATE VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Half of each resistor's poly to substrate (0.106 fF/um2) on its live end,
* and routing. They go when the cell is drawn and extracted.
Cw_nbias      NBIAS      VSS 5f
Cw_pbias      PBIAS      VSS 20f
Cw_coresrc    CORESRC    VSS 10f
Cw_kick       KICK       VSS 2f
Cw_sinkref    SINKREF    VSS 7f
Cw_sinkrefsrc SINKREFSRC VSS 24f
Cw_cgref      CGREF      VSS 5f
Cw_pblow      PBLOW      VSS 8f
Cw_rfref      RFREF      VSS 12f
Cw_csref      CSREF      VSS 5f
Cw_csrefd     CSREFD     VSS 2f
Cw_csrefsrc   CSREFSRC   VSS 3f
Cw_csrefseg0  CSREFSEG0  VSS 1f
Cw_csrefseg1  CSREFSEG1  VSS 1f
Cw_csrefseg2  CSREFSEG2  VSS 1f
Cw_csrefseg3  CSREFSEG3  VSS 1f
Cw_csrefsegh  CSREFSEGH  VSS 2f
Cw_casref     CASREF     VSS 7f
Cw_casrefsrc  CASREFSRC  VSS 8f
Cw_ibias      IBIAS      VSS 5f
Cw_sfpgate    SFPGATE    VSS 5f
Cw_sfref      SFREF      VSS 7f
Cw_sfrefsrc   SFREFSRC   VSS 25f
Cw_enb        ENB        VSS 5f
Cw_enh        ENH        VSS 5f
Cw_cgdrive    CGDRIVE    VSS 3f
Cw_sfdrive    SFDRIVE    VSS 3f
Cw_sinkbias   SINKBIAS   VSS 2f
Cw_csbias     CSBIAS     VSS 1f
Cw_casbias    CASBIAS    VSS 2f
Cw_sfsink     SFSINK     VSS 2f
Cw_cgbias     CGBIAS     VSS 1f
Cw_cgcas      CGCAS      VSS 1f
Cw_sfgate     SFGATE     VSS 1f

.ends gumbal_bias
