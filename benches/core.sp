Gumbal core: differential gain of the core alone
* ---------------------------------------------------------------------------
* core.sp    Core gain at 2.45 GHz from ideal bias
* ---------------------------------------------------------------------------
.include lna/gumbal_core.spice

Xdut   RFIN CGOUT CSOUT SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS
+      TRIM3 TRIM2 TRIM1 TRIM0 HALF VDD 0 gumbal_core

Vsup   VDD    0      {vdd}

* bias voltages at typical, each through 50 kohm and 2 pF
Vsink  VSINK  0      1.01
Rsink  VSINK  SINKBIAS 50k
Csink  SINKBIAS 0    2p
Vcgb   VCGB   0      1.25
Rcgb   VCGB   CGBIAS 50k
Ccgb   CGBIAS 0      2p
Rcgc   VDD    CGCAS  50k
Ccgc   CGCAS  0      2p
Vcsb   VCSB   0      0.88
Rcsb   VCSB   CSBIAS 50k
Ccsb   CSBIAS 0      2p
Vcasb  VCASB  0      1.21
Rcasb  VCASB  CASBIAS 50k
Ccasb  CASBIAS 0     2p

* source, DC block and pad
Vrf    PORT   0      dc 0 ac 1
Rsrc   PORT   SOURCE 50
Cblock SOURCE RFIN   1n
Cpad   RFIN   0      100f

* mixer inputs
Cloadp CGOUT  0      200f
Cloadn CSOUT  0      200f

* trim word at code 8
Vtrim3 BIT3   0      {vdd}
Vtrim2 BIT2   0      0
Vtrim1 BIT1   0      0
Vtrim0 BIT0   0      0
Rtrim3 BIT3   TRIM3  1k
Rtrim2 BIT2   TRIM2  1k
Rtrim1 BIT1   TRIM1  1k
Rtrim0 BIT0   TRIM0  1k

* half-weight segment on, as while a code is held
Rhalf  VDD    HALF   1k

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
let gain = db(v(CGOUT) - v(CSOUT)) - db(v(RFIN))
let core_gain = mean(gain)
echo "core_gain_db = $&core_gain"
.endc
.end
