* ---------------------------------------------------------------------------
* trim_best_high.spice    Stand-in LNA whose best code lies above its runner-up
* ---------------------------------------------------------------------------
* The imbalance is 0.4 dB per code away from code 5.525.
.subckt gumbal_lna RFIN OUTP OUTN IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
rin    RFIN  VSS  50
rbias  IBIAS VSS  10k
ren    EN    VSS  1meg

ep     OUTP  VSS  RFIN VSS 4
bgain  gain  VSS  V = 4*v(RFIN)*exp(0.02*ln(10)*((8*v(TRIM3) + 4*v(TRIM2) + 2*v(TRIM1) + v(TRIM0))/v(VDD) - 5.525))
xinv   gain  OUTN VSS trim_invert
.ends gumbal_lna
