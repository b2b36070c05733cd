Gumbal stab: real part of the port impedances
* ---------------------------------------------------------------------------
* stab.sp    Port impedances from 10 MHz to 20 GHz
* ---------------------------------------------------------------------------
* A 1 A AC probe current is injected into one port at a time, with the other
* ports terminated as in the application. The source resistor is opened
* while RFIN is probed, because its 50 ohm would hide the input.
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_lna.spice
.include benches/fixture.spice

Vsup   VDD    0      {vdd}
Ven    ENABLE 0      {vdd}
Ren    ENABLE EN     1k
Vrf    PORT   0      0
Rsrc   PORT   SOURCE 50

Iprobe_in   0 RFIN dc 0 ac 0
Iprobe_outp 0 OUTP dc 0 ac 0
Iprobe_outn 0 OUTN dc 0 ac 0

.control
set num_threads=1

* RFIN
alter Rsrc resistance = 1e12
alter Iprobe_in acmag = 1
ac dec 50 10e6 20e9
let rin_min = vecmin(real(v(RFIN)))
set rin_min = $&rin_min

* OUTP
alter Rsrc resistance = 50
alter Iprobe_in acmag = 0
alter Iprobe_outp acmag = 1
ac dec 50 10e6 20e9
let routp_min = vecmin(real(v(OUTP)))
set routp_min = $&routp_min

* OUTN
alter Iprobe_outp acmag = 0
alter Iprobe_outn acmag = 1
ac dec 50 10e6 20e9
let routn_min = vecmin(real(v(OUTN)))
set routn_min = $&routn_min

* Vectors die with their plot, so the three minima travel as variables.
let rez_min = $rin_min
if $routp_min < rez_min
  let rez_min = $routp_min
end
if $routn_min < rez_min
  let rez_min = $routn_min
end
echo "lowest real parts: RFIN $rin_min, OUTP $routp_min, OUTN $routn_min ohm"
echo "rez_min_ohm = $&rez_min"
.endc
.end
