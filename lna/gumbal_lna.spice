* ---------------------------------------------------------------------------
* gumbal_lna.spice    Gumbal balun LNA top level
* ---------------------------------------------------------------------------
* The leaf cells come from lna/gumbal_core.spice, lna/gumbal_bias.spice and
* lna/gumbal_sf.spice, which every testbench includes beside this file.

.subckt gumbal_lna RFIN OUTP OUTN IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* HALF is tied high, because the half-weight segment is on whenever a code
* is held, and the TRIM pins hold one here.
Xcore RFIN CGOUT CSOUT SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS
+     TRIM3 TRIM2 TRIM1 TRIM0 VDD VDD VSS gumbal_core

Xbias IBIAS EN SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS SFGATE SFSINK
+     TRIM3 TRIM2 TRIM1 TRIM0 VDD VDD VSS gumbal_bias

Xsf   CGOUT CSOUT OUTP OUTN SFGATE SFSINK VDD VSS gumbal_sf

* ---------------------------------------------------------------------------
* Estimated wire loads between blocks
* ---------------------------------------------------------------------------
* The drain nets cross from the core to the followers (about 60 um each).
Cw_cgout CGOUT VSS 8f
Cw_csout CSOUT VSS 8f
Cw_bias  SINKBIAS VSS 5f
Cw_cgb   CGBIAS VSS 5f
Cw_cgc   CGCAS VSS 5f
Cw_csb   CSBIAS VSS 5f
Cw_casb  CASBIAS VSS 5f
Cw_sfg   SFGATE VSS 5f
Cw_sfs   SFSINK VSS 5f

.ends gumbal_lna
