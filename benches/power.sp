Gumbal power: supply power when enabled
* ---------------------------------------------------------------------------
* power.sp    Supply power from a transient
* ---------------------------------------------------------------------------
* The idle current comes from a transient started at zero, because a failed
* operating point in ngspice falls back silently to a transient one.
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_lna.spice
.include benches/fixture.spice

Vsup   VDD    0      pwl(0 0 1u {vdd})
Ven    ENABLE 0      pwl(0 0 1u {vdd})
Ren    ENABLE EN     1k
Vrf    PORT   0      0
Rsrc   PORT   SOURCE 50

.control
set num_threads=1
save i(Vsup) v(VDD)
tran 10n 8u uic
meas tran supply_current avg i(Vsup) from=6u to=8u
meas tran supply_voltage avg v(VDD) from=6u to=8u
let power = -supply_current*supply_voltage*1e3
echo "power_mw = $&power"
.endc
.end
