* ---------------------------------------------------------------------------
* trim_known.spice    Stand-in LNA with a closed-form trim response
* ---------------------------------------------------------------------------
* Both outputs see their 200 fF bench load through a series resistor, so
* the testbench loads are part of the expected response.
.subckt gumbal_lna RFIN OUTP OUTN IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
rin    RFIN  VSS  50
rbias  IBIAS VSS  10k
ren    EN    VSS  1meg

* CG path
ecg    cg    VSS  RFIN VSS 4
rcg    cg    OUTP 50

* CS path
bgain  gain  VSS  V = v(RFIN)*(0.3 + 0.25*(8*v(TRIM3) + 4*v(TRIM2) + 2*v(TRIM1) + v(TRIM0))/v(VDD))
rpole  gain  pole 100
cpole  pole  VSS  0.2p
bsum   sum   VSS  V = v(pole) + v(RFIN)
xinv   sum   cs   VSS trim_invert
rcs    cs    OUTN 25
.ends gumbal_lna
