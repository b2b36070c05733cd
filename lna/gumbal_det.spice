* ---------------------------------------------------------------------------
* gumbal_det.spice    Calibration detector, gain stage and samples
* ---------------------------------------------------------------------------
* Junction areas as in gumbal_core: 0.29 um of diffusion beside each finger.
* res_high_po reads about 1 kohm per um of length at w = 0.35 (tt, 27 C), so
* lengths below are in kohm. The kit's res_high_po and cap_mim_m3_1 carry no
* substrate capacitance, which the wire loads at the end estimate.

.subckt gumbal_det OUTP OUTN SELP SELN SAMPP SAMPN ZERO DET_EN IBIAS VSP VSN VDD VSS

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
XMenn    DETENB DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenp    DETENB DET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMzrn    ZEROB ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMzrp    ZEROB ZERO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* 20 uA from the LNA's IBIAS diode (1:1 with its four 2 um fingers) into
* a pfet diode, mirrored into two references of four mirror units each. A
* current set by a resistor from VDD rose by a third at 1.98 V, and with it
* every gain of the chain, which drove the samples into compression at the
* fast cold corners. VB biases the detector gate at the detector's own
* length. VBT feeds the tails at L = 1, where drain-induced threshold shift
* would otherwise move the stage currents with their tails.
XMibm    IBSW IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4
+        ad=1.16 as=1.74 pd=9.16 ps=13.74
XMibsw   PREF DET_EN IBSW VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpref   PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2
+        ad=2.32 as=4.64 pd=16.58 ps=33.16
XMpvb    VB PREF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2
+        ad=2.32 as=4.64 pd=16.58 ps=33.16
XMpvbt   VBT PREF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2
+        ad=2.32 as=4.64 pd=16.58 ps=33.16
XMref    VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+        ad=5.8 as=8.7 pd=41.16 ps=61.74
XMtref   VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4
+        ad=5.8 as=8.7 pd=41.16 ps=61.74

* pfet mirror off while disabled
XMoffp   PREF DET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58

* both references to ground while disabled
XMoff1   VB DETENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff2   VBT DETENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Coupling and selector
* ---------------------------------------------------------------------------
* 32 fF into about 30 fF at the detector gate passes half of each output
* and loads it with under 20 fF. Bottom plates on the outputs.
XCcp     DP OUTP sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XCcn     DN OUTN sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XRdp     VB DP VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRdn     VB DN VSS sky130_fd_pr__res_high_po w=0.35 l=40

* The switch rectifies the tone across its own resistance. With a bias
* resistor on DG as well, the rectified current flowed round through both
* resistors and pulled the detector gate below VB, which cost most of the
* conversion at ss_cold. DG therefore takes its bias through the selected
* switch alone, and holds it while neither is on.
XMselp   DP SELP DG VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
+        ad=0.87 as=0.87 pd=6.58 ps=6.58
XMseln   DN SELN DG VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
+        ad=0.87 as=0.87 pd=6.58 ps=6.58

* detector gate to VB while zeroing, to ground while disabled
XMzero   VB ZERO DG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff3   DG DETENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+        ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Detector and its zero
* ---------------------------------------------------------------------------
* 5 uA at w/l = 67 keeps the detector in weak inversion, where its drain
* current rises with the square of the tone. 140 kohm drops about 0.7 V.
XMdet    DD DG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+        ad=1.45 as=2.9 pd=10.58 ps=21.16
XRl      VDD DD VSS sky130_fd_pr__res_high_po w=0.35 l=140
XCl      DD VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* low-pass, 19 kohm and 53 fF
XRf      DD DF VSS sky130_fd_pr__res_high_po w=0.35 l=18
XCf      DF VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* The gain stage compares the detector with its own output held from the
* zero phase, with the gate at VB and no tone. A replica detector served
* first, and its threshold mismatch against the detector, amplified by the
* detector's own gain, moved the samples by 0.34 V a sigma at tt.
XMhdn    DF ZERO REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhdp    DF ZEROB REF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XCref    REF VSS sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* ---------------------------------------------------------------------------
* Gain stage
* ---------------------------------------------------------------------------
* First pair, 5 uA a side, gain about 7 from the detector against its
* zero. L = 1 holds its own offset near 1 mV a sigma.
XMt1a    T1 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
XMt1b    T1 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1a     A1 DF S1A VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+        ad=2.9 as=5.8 pd=20.58 ps=41.16
XM1b     B1 REF S1B VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+        ad=2.9 as=5.8 pd=20.58 ps=41.16
XRs1a    S1A T1 VSS sky130_fd_pr__res_high_po w=0.35 l=4
XRs1b    S1B T1 VSS sky130_fd_pr__res_high_po w=0.35 l=4
XR1a     VDD A1 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XR1b     VDD B1 VSS sky130_fd_pr__res_high_po w=0.35 l=110

* Second pair, 20 uA a side. GOUT rests about 0.75 V below VDD and rises
* with the tone, so the output device never leaves saturation. 37 kohm
* drives the 1 pF samples and the comparator inputs in about 50 ns.
XMt2a    T2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
XMt2b    T2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
XMt2c    T2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
XMt2d    T2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
XMt2e    T2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
XMt2f    T2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
XMt2g    T2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
XMt2h    T2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2a     A2 A1 S2A VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+        ad=5.8 as=8.7 pd=41.16 ps=61.74
XM2b     GOUT B1 S2B VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+        ad=5.8 as=8.7 pd=41.16 ps=61.74
XRs2a    S2A T2 VSS sky130_fd_pr__res_high_po w=0.35 l=3.1
XRs2b    S2B T2 VSS sky130_fd_pr__res_high_po w=0.35 l=3.1
XR2a     VDD A2 VSS sky130_fd_pr__res_high_po w=0.35 l=36.7
XR2b     VDD GOUT VSS sky130_fd_pr__res_high_po w=0.35 l=36.7

* ---------------------------------------------------------------------------
* Samples
* ---------------------------------------------------------------------------
XMsbpn   SAMPPB SAMPP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsbpp   SAMPPB SAMPP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsbnn   SAMPNB SAMPN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsbnp   SAMPNB SAMPN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* transmission gates, equal for both samples so that their charge
* injection is common
XMspn    GOUT SAMPP VSP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMspp    GOUT SAMPPB VSP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsnn    GOUT SAMPN VSN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsnp    GOUT SAMPNB VSN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 pF, four times the comparator's input pair, whose gate capacitance
* through its tail carries a move of one input onto the other
XCsp     VSP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCsn     VSN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Poly resistors near 0.1 fF per um of length, split between their ends,
* MIM bottom plates near 0.05 fF per um2, and a few fF of routing a net
Cw_outp  OUTP  VSS 3f
Cw_outn  OUTN  VSS 3f
Cw_dp    DP    VSS 4f
Cw_dn    DN    VSS 4f
Cw_dg    DG    VSS 4f
Cw_vb    VB    VSS 10f
Cw_pref  PREF  VSS 5f
Cw_ibias IBIAS VSS 5f
Cw_vbt   VBT   VSS 5f
Cw_dd    DD    VSS 9f
Cw_df    DF    VSS 3f
Cw_ref   REF   VSS 8f
Cw_a1    A1    VSS 7f
Cw_b1    B1    VSS 7f
Cw_a2    A2    VSS 5f
Cw_gout  GOUT  VSS 8f
Cw_vsp   VSP   VSS 25f
Cw_vsn   VSN   VSS 25f

.ends gumbal_det
