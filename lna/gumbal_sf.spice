* ---------------------------------------------------------------------------
* gumbal_sf.spice    AC-coupled source-follower output pair
* ---------------------------------------------------------------------------
* Fingers are 5 um wide, junction areas as in gumbal_core. The source
* resistors carry their contact heads in r, as in gumbal_core.

.subckt gumbal_sf INP INN OUTP OUTN GATEBIAS SINKBIAS VDD VSS

* ---------------------------------------------------------------------------
* OUTP follower
* ---------------------------------------------------------------------------
* 1 pF coupling, 20 times the follower input, so that the divider costs
* under 0.5 dB of follower noise; bottom plate on the gate
XCcp    INP GATEP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRgp    GATEBIAS GATEP VSS sky130_fd_pr__res_high_po w=0.35 l=19.3

* gm near 24 mS at 2 mA into 200 fF
XMfp    VDD GATEP OUTP VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38

* 150 ohm degeneration keeps the sink noise well below the follower's. At
* 2 mA the sink is 120 um wide, so that it keeps 100 mV above Vdsat at
* 85 C with high R.
XMsp    OUTP SINKBIAS SINKP VSS sky130_fd_pr__nfet_01v8 w=120 l=0.25 nf=24
+       ad=17.4 as=18.85 pd=127 ps=137.5
XRsp    SINKP VSS sky130_fd_pr__res_generic_po w=4 l=10.02 r=27.64

* ---------------------------------------------------------------------------
* OUTN follower
* ---------------------------------------------------------------------------
XCcn    INN GATEN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRgn    GATEBIAS GATEN VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
XMfn    VDD GATEN OUTN VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
XMsn    OUTN SINKBIAS SINKN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.25 nf=24
+       ad=17.4 as=18.85 pd=127 ps=137.5
XRsn    SINKN VSS sky130_fd_pr__res_generic_po w=4 l=10.02 r=27.64

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* MIM bottom plates (about 8 fF each), poly to substrate and routing
Cw_gatep GATEP VSS 12f
Cw_gaten GATEN VSS 12f
Cw_outp  OUTP  VSS 15f
Cw_outn  OUTN  VSS 15f
Cw_sinkp SINKP VSS 5f
Cw_sinkn SINKN VSS 5f

.ends gumbal_sf
