Gumbal ac: differential gain and input match
* ---------------------------------------------------------------------------
* ac.sp    Gain and S11 from 0.4 to 2.5 GHz
* ---------------------------------------------------------------------------
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_lna.spice
.include benches/fixture.spice

Vsup   VDD    0      {vdd}
Ven    ENABLE 0      {vdd}
Ren    ENABLE EN     1k
Vrf    PORT   0      dc 0 ac 1
Rsrc   PORT   SOURCE 50

.control
set num_threads=1
ac lin 85 0.4e9 2.5e9

* S11 at the port behind the 50 ohm source
let zin  = v(SOURCE)/(-i(Vrf))
let s11  = db((zin - 50)/(zin + 50))
let gain = db(v(OUTP) - v(OUTN)) - db(v(RFIN))

let gain_min = vecmin(gain)
let s11_max  = vecmax(s11)
echo "gain_min_db = $&gain_min"
echo "s11_max_db = $&s11_max"

* sweep for the plots
set wr_singlescale
set wr_vecnames
wrdata ac_sweep.txt gain s11

* Input resistance at 0.4 GHz from the simulated impedance (the 1 nF block
* adds no real part), and the CG gate swing against RFIN at 2.45 GHz (point
* 82 of the sweep)
let rin = real(zin)
let rin_0g4 = rin[0]
let gate_ratio = abs(v(xdut.cgbias)/v(RFIN))
let gate_2g45 = gate_ratio[82]
echo "rin_0g4_ohm = $&rin_0g4"
echo "cg_gate_ratio = $&gate_2g45"

* DC-block divider into the CS gate at 0.9 GHz (point 20), for the noise
* accounting of the CS device
let divider = abs(v(xdut.xcore.csgate)/v(RFIN))
let divider_0g9 = divider[20]
echo "cs_gate_ratio_0g9 = $&divider_0g9"
.endc
.end
