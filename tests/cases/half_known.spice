* ---------------------------------------------------------------------------
* half_known.spice    Stand-in cells with a closed-form half-weight response
* ---------------------------------------------------------------------------
* The CS-path gain is the degeneration conductance in units, four fixed
* units less half a unit while HALF is low, plus one unit a code, so every
* drop and step of the half bench has a known answer.
.subckt gumbal_core RFIN CGOUT CSOUT SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS
+ TRIM3 TRIM2 TRIM1 TRIM0 HALF VDD VSS
rin    RFIN  VSS  50
bgain  CSOUT VSS  V = v(RFIN)*(3.5 + 0.5*v(HALF)/v(VDD)
+                 + (8*v(TRIM3) + 4*v(TRIM2) + 2*v(TRIM1) + v(TRIM0))/v(VDD))
ecg    CGOUT VSS  RFIN VSS 4
.ends gumbal_core

.subckt gumbal_bias IBIAS EN SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS SFGATE
+ SFSINK TRIM3 TRIM2 TRIM1 TRIM0 HALF VDD VSS
rbias  IBIAS VSS  10k
ren    EN    VSS  1meg
.ends gumbal_bias

.subckt gumbal_sf INP INN OUTP OUTN GATEBIAS SINKBIAS VDD VSS
ep     OUTP  VSS  INP VSS 1
en     OUTN  VSS  INN VSS 1
.ends gumbal_sf
