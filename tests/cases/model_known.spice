* ---------------------------------------------------------------------------
* model_known.spice    Stand-in LNA with a closed-form model
* ---------------------------------------------------------------------------
* Only the 50 ohm input resistor makes noise, so F = 1 + T/290 K. The path
* resistors are noiseless and every stage is buffered, so the bench loads
* leave the poles in place.
.subckt gumbal_lna RFIN OUTP OUTN IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
rin    RFIN  VSS  50
rbias  IBIAS VSS  10k
ren    EN    VSS  1meg

* input limiter, 150 mV
blimit limit VSS  V = 0.15*tanh(v(RFIN)/0.15)

* CG path: 3.2, poles at 3 and 9 GHz
ep1    p1    VSS  limit VSS 3.2
rp1    p1    p2   1k   noisy=0
cp1    p2    VSS  53.0516477f
ep2    p3    VSS  p2 VSS 1
rp2    p3    p4   1k   noisy=0
cp2    p4    VSS  17.6838826f
epout  OUTP  VSS  p4 VSS 1

* CS path: -(2.5 + 0.1 code), poles at 2.5 and 8 GHz
bn1    n1    VSS  V = -v(limit)*(2.5 + 0.1*(8*v(TRIM3) + 4*v(TRIM2) + 2*v(TRIM1) + v(TRIM0))/v(VDD))
rn1    n1    n2   1k   noisy=0
cn1    n2    VSS  63.6619772f
en2    n3    VSS  n2 VSS 1
rn2    n3    n4   1k   noisy=0
cn2    n4    VSS  19.8943679f
enout  OUTN  VSS  n4 VSS 1
.ends gumbal_lna
