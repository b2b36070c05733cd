* ---------------------------------------------------------------------------
* fixture.spice    Application circuit around the LNA
* ---------------------------------------------------------------------------
* The RF source (node SOURCE behind its 50 ohm), the supply and the enable
* driver differ from bench to bench and are placed by each deck, which also
* includes the cells, so that signoff can put its own netlists in their place.

Xdut   RFIN OUTP OUTN IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 gumbal_lna

* DC block and pad
Cblock SOURCE RFIN 1n
Cpad   RFIN   0    100f

* mixer inputs
Cloadp OUTP   0    200f
Cloadn OUTN   0    200f

* bias reference
Iref   0      IBIAS 20u
Rshunt IBIAS  0     1g

* trim word at code 8
Vtrim3 BIT3   0    {vdd}
Vtrim2 BIT2   0    0
Vtrim1 BIT1   0    0
Vtrim0 BIT0   0    0
Rtrim3 BIT3   TRIM3 1k
Rtrim2 BIT2   TRIM2 1k
Rtrim1 BIT1   TRIM1 1k
Rtrim0 BIT0   TRIM0 1k
