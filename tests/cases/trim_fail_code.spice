* ---------------------------------------------------------------------------
* trim_fail_code.spice    Stand-in LNA whose operating point fails at code 12
* ---------------------------------------------------------------------------
.subckt gumbal_lna RFIN OUTP OUTN IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
rin    RFIN  VSS  50
rbias  IBIAS VSS  10k
ren    EN    VSS  1meg

ep     OUTP  VSS  RFIN VSS 4
bgain  gain  VSS  V = v(RFIN)*(0.35 + 0.25*(8*v(TRIM3) + 4*v(TRIM2) + 2*v(TRIM1) + v(TRIM0))/v(VDD))
xinv   gain  OUTN VSS trim_invert

* Node trap must satisfy v + v^2 + 1 = 0 at code 12, which has no real
* root, so every operating point method fails there and at no other code.
btrap  trap  VSS  I = abs((8*v(TRIM3) + 4*v(TRIM2) + 2*v(TRIM1) + v(TRIM0))/v(VDD) - 12) < 0.5 ? v(trap)*v(trap) + 1 : 0
rtrap  trap  VSS  1
.ends gumbal_lna
