* ---------------------------------------------------------------------------
* trim_garbled.spice    Stand-in LNA with a truncated line and unknown element
* ---------------------------------------------------------------------------
.subckt gumbal_lna RFIN OUTP OUTN IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
rin    RFIN  VSS  50
rbias  IBIAS VSS  10k
ren    EN    VSS  1meg

ep     OUTP  VSS  RFIN
zwarp  OUTP  OUTN 3 flux
bgain  gain  VSS  V = v(RFIN)*(0.35 + 0.25*(8*v(TRIM3) + 4*v(TRIM2) + 2*v(TRIM1) + v(TRIM0))/v(VDD))
xinv   gain  OUTN VSS trim_invert
.ends gumbal_lna
