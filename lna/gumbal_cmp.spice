* ---------------------------------------------------------------------------
* gumbal_cmp.spice    Calibration comparator with set-reset output
* ---------------------------------------------------------------------------
* Preamplifier fingers are 5 um wide, latch and logic devices are single
* fingers. Junction areas follow the shared-diffusion count of gumbal_core,
* drain strips int((nf+1)/2) and source strips int((nf+2)/2), 0.29 um long.
* A bias unit is one nfet finger, w=5 l=2, near 1.2 uA.

.subckt gumbal_cmp INP INN STROBE DET_EN DEC VDD VSS

* ---------------------------------------------------------------------------
* Enable and strobe gating
* ---------------------------------------------------------------------------
* DET_EN to ENB, minimum inverter
XMenn    ENB DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenp    ENB DET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* STROBEB = NAND(STROBE, DET_EN), so that the latch stays in reset and
* draws nothing while the cell is off, whatever STROBE does
XMsna    STROBEB STROBE GATESTACK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsnb    GATESTACK DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMspa    STROBEB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMspb    STROBEB DET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLK drives the latch tail and four precharge gates, about 15 fF
XMckn    CLK STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMckp    CLK STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* About 4.7 uA at tt from 250 kohm into a four-unit diode. The current
* follows VDD - Vgs, and the loads are the same poly, so the drop across
* them tracks the supply.
XMbsw    BIASRES ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XRbias   BIASRES NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=249
XMbd     NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4
+        ad=2.9 as=4.35 pd=21.16 ps=31.74

* minimum clamp, it carries only the node charge
XMboff   NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
* 16 units, 19 uA at tt. Wide, so that it stays near saturation with the
* inputs at 0.75 V at ss_cold.
XMtail1  TAIL1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16
+        ad=11.6 as=13.05 pd=84.64 ps=95.22

* 80 um2 each, in moderate inversion (gm/Id near 20). The pair sets
* nearly all of the offset, which is 0.54 mV a sigma at tt with the noise.
XMinp    AMP1N INP TAIL1 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8
+        ad=5.8 as=7.25 pd=42.32 ps=52.9
XMinn    AMP1P INN TAIL1 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8
+        ad=5.8 as=7.25 pd=42.32 ps=52.9

* About 51 kohm, 0.46 V down at 1.8 V for a gain of 9 at tt (7.1 hot).
* Wide poly keeps the load mismatch near 0.1 mV at the input.
XRl1p    VDD AMP1N VSS sky130_fd_pr__res_high_po w=1.41 l=220
XRl1n    VDD AMP1P VSS sky130_fd_pr__res_high_po w=1.41 l=220

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* The second stage keeps the latch kick off the first stage and so off
* the samples. A single stage driving a latch large enough for the offset
* moves a held sample by up to 0.8 mV during a decision.

* 8 units, 9.6 uA at tt
XMtail2  TAIL2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8
+        ad=5.8 as=7.25 pd=42.32 ps=52.9

* its offset is divided by the first-stage gain
XMsp     AMP2N AMP1P TAIL2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+        ad=1.45 as=2.9 pd=10.58 ps=21.16
XMsn     AMP2P AMP1N TAIL2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
+        ad=1.45 as=2.9 pd=10.58 ps=21.16

* about 60 kohm, 0.29 V down, gain 4.3 to 5.5
XRl2p    VDD AMP2N VSS sky130_fd_pr__res_high_po w=0.69 l=125
XRl2n    VDD AMP2P VSS sky130_fd_pr__res_high_po w=0.69 l=125

* ---------------------------------------------------------------------------
* Latch
* ---------------------------------------------------------------------------
* StrongARM latch, reset while CLK is low. LATCHN falls when INP > INN.

* tail switch
XMlt     LATCHTAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58

* small devices, because the preamplifier gain of 31 to 53 divides their
* offset
XMlp     DRAINP AMP2P LATCHTAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln     DRAINN AMP2N LATCHTAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair, L = 0.3 for matching
XMxp     LATCHN LATCHP DRAINP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxn     LATCHP LATCHN DRAINN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyp     LATCHN LATCHP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMyn     LATCHP LATCHN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* Every inner node is precharged, so that no charge from the last decision
* is left. Minimum switches restore the nodes well within 10 ns.
XMpln    LATCHN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMplp    LATCHP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdp    DRAINP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdn    DRAINN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Set-reset stage
* ---------------------------------------------------------------------------
* The latch outputs fall together before they part, to 0.8 V on small
* inputs, which can fire both buffers for a moment. Each of SETONLY and
* RESETONLY therefore needs its own buffer high and the other low, so that
* DEC cannot glitch.

* equal loads on the latch outputs
XMsetn   SET LATCHN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsetp   SET LATCHN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrstn   RESET LATCHP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrstp   RESET LATCHP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* SETONLY = NOR(LATCHN, RESET)
XMson1   SETONLY LATCHN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMson2   SETONLY RESET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsop1   SETSTACK RESET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsop2   SETONLY LATCHN SETSTACK VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESETONLY = NOR(LATCHP, SET)
XMron1   RESETONLY LATCHP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMron2   RESETONLY SET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrop1   RESETSTACK SET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrop2   RESETONLY LATCHP RESETSTACK VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* Q = NOR(RESETONLY, QB)
XMqn1    Q RESETONLY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqn2    Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqp1    QSTACK QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqp2    Q RESETONLY QSTACK VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* QB = NOR(SETONLY, Q)
XMqbn1   QB SETONLY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqbn2   QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqbp1   QBSTACK Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqbp2   QB SETONLY QBSTACK VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEC driver, one flip-flop input and its route
XMdecn   DEC QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdecp   DEC QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Routing only. The res_high_po model carries its own poly capacitance.
* They go when the cell is drawn and extracted.
Cw_inp        INP        VSS 3f
Cw_inn        INN        VSS 3f
Cw_tail1      TAIL1      VSS 5f
Cw_amp1p      AMP1P      VSS 5f
Cw_amp1n      AMP1N      VSS 5f
Cw_tail2      TAIL2      VSS 3f
Cw_amp2p      AMP2P      VSS 3f
Cw_amp2n      AMP2N      VSS 3f
Cw_latchtail  LATCHTAIL  VSS 2f
Cw_drainp     DRAINP     VSS 1f
Cw_drainn     DRAINN     VSS 1f
Cw_latchp     LATCHP     VSS 2f
Cw_latchn     LATCHN     VSS 2f
Cw_set        SET        VSS 1f
Cw_reset      RESET      VSS 1f
Cw_setonly    SETONLY    VSS 1f
Cw_resetonly  RESETONLY  VSS 1f
Cw_q          Q          VSS 1f
Cw_qb         QB         VSS 1f
Cw_dec        DEC        VSS 2f
Cw_clk        CLK        VSS 4f
Cw_strobeb    STROBEB    VSS 2f
Cw_enb        ENB        VSS 3f
Cw_nbias      NBIAS      VSS 5f
Cw_biasres    BIASRES    VSS 2f

.ends gumbal_cmp
