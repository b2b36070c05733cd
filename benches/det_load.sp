Gumbal det_load: LNA gain and balance with the calibration front end
* ---------------------------------------------------------------------------
* det_load.sp    Front-end load on the outputs at 2.45 GHz
* ---------------------------------------------------------------------------
* Two LNAs from one netlist: the fixture's, with the detector on its
* outputs, and a second one alone with the same source, pad, mixer load,
* bias and code 8. Gain and S11 are compared over the band, balance and
* phase at 2.45 GHz. A third detector, driven by AC sources on its inputs,
* gives the capacitance that it puts on each output.
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_det.spice
.include lna/gumbal_cmp.spice
.include lna/gumbal_lna.spice
.include benches/fixture.spice

Vsup   VDD    0      {vdd}
Ven    ENABLE 0      {vdd}
Ren    ENABLE EN     1k
Vrf    PORT   0      dc 0 ac 1
Rsrc   PORT   SOURCE 50

* ---------------------------------------------------------------------------
* Front end on the fixture's LNA
* ---------------------------------------------------------------------------
* The front end has its own supply source, for its current. The strobe and
* the fall of DET_EN come in only in the last run, a transient, because a
* DC solution can leave the comparator's output latch in its metastable
* middle, where it draws crowbar current.
Vfront VDDF   0      {vdd}
Vdeten ENSET  0      {vdd}
Vdetof DETEN  ENSET  pwl(0 0 300n 0 300.1n {-vdd})
Vstrb  STROBE 0      pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
Vselp  SELP   0      {vdd}
Vseln  SELN   0      0
Xdet   OUTP OUTN SELP SELN SELP SELN 0 DETEN IBIAS VSP VSN VDDF 0 gumbal_det
Xcmp   VSP VSN STROBE DETEN DEC VDDF 0 gumbal_cmp
Cdec   DEC    0      2f

* ---------------------------------------------------------------------------
* LNA alone
* ---------------------------------------------------------------------------
Vrf2   PORT2  0      dc 0 ac 1
Rsrc2  PORT2  SOURCE2 50
Cblk2  SOURCE2 RFIN2 1n
Cpad2  RFIN2  0      100f
Xalone RFIN2 OUTP2 OUTN2 IBIAS2 EN TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 gumbal_lna
Clp2   OUTP2  0      200f
Cln2   OUTN2  0      200f
Iref2  0      IBIAS2 20u
Rsh2   IBIAS2 0      1g

* ---------------------------------------------------------------------------
* Input capacitance of a third detector
* ---------------------------------------------------------------------------
Vinp   INP3   0      dc 1.0 ac 1
Vinn   INN3   0      dc 1.0 ac 1
Xdet3  INP3 INN3 SELP SELN SELP SELN 0 DETEN IBIAS2 VSP3 VSN3 VDD 0 gumbal_det

.control
set num_threads=1
let supply = @Vsup[dc]
set gain_change = 0
set s11_change = 0
set balance_change = 0
set phase_change = 0
set load_max = 0
set load_mismatch = 0

* states: 0 on OUTP, 1 on OUTN, 2 both open, 3 disabled
foreach state 0 1 2 3
  set on_p = 0
  set on_n = 0
  set enabled = 1
  if $state = 0
    set on_p = 1
  end
  if $state = 1
    set on_n = 1
  end
  if $state = 3
    set enabled = 0
  end
  alter Vselp dc = $on_p*supply
  alter Vseln dc = $on_n*supply
  alter Vdeten dc = $enabled*supply

  * 0.4 to 2.5 GHz in 85 points, as the ac bench, so that point 82 is
  * 2.45 GHz
  ac lin 85 0.4e9 2.5e9
  let gain_front = db(v(OUTP) - v(OUTN)) - db(v(RFIN))
  let gain_alone = db(v(OUTP2) - v(OUTN2)) - db(v(RFIN2))
  let s11_front = db((v(SOURCE)/(-i(Vrf)) - 50)/(v(SOURCE)/(-i(Vrf)) + 50))
  let s11_alone = db((v(SOURCE2)/(-i(Vrf2)) - 50)/(v(SOURCE2)/(-i(Vrf2)) + 50))
  let balance_front = db(v(OUTP)) - db(v(OUTN))
  let balance_alone = db(v(OUTP2)) - db(v(OUTN2))
  let phase_front = 180/pi*cph(v(OUTP)/v(OUTN))
  let phase_alone = 180/pi*cph(v(OUTP2)/v(OUTN2))
  let gain_delta = real(vecmax(abs(gain_front - gain_alone)))
  let s11_delta = real(vecmax(abs(s11_front - s11_alone)))
  let balance_delta = real(abs(balance_front[82] - balance_alone[82]))
  let phase_delta = real(abs(phase_front[82] - phase_alone[82]))
  let load_p = real(1e15*imag(-i(Vinp)[82])/(2*pi*2.45e9))
  let load_n = real(1e15*imag(-i(Vinn)[82])/(2*pi*2.45e9))
  let gain_2g45 = gain_front[82]
  let balance_2g45 = balance_front[82]
  echo "state $state: gain $&gain_2g45 dB, OUTP over OUTN $&balance_2g45 dB at 2.45 GHz, changes $&gain_delta dB gain, $&s11_delta dB S11, $&balance_delta dB balance, $&phase_delta deg, loads $&load_p fF and $&load_n fF"

  if gain_delta > $gain_change
    set gain_change = "$&gain_delta"
  end
  if s11_delta > $s11_change
    set s11_change = "$&s11_delta"
  end
  if balance_delta > $balance_change
    set balance_change = "$&balance_delta"
  end
  if phase_delta > $phase_change
    set phase_change = "$&phase_delta"
  end
  if load_p > $load_max
    set load_max = "$&load_p"
  end
  if load_n > $load_max
    set load_max = "$&load_n"
  end

  * The selected output carries the switch and the detector gate, so the
  * two selected states are compared crosswise, and the open states side by
  * side.
  if $state = 0
    set load_selected_p = "$&load_p"
    set load_open_n = "$&load_n"
  end
  if $state = 1
    let mismatch = abs(load_n - $load_selected_p)
    let mismatch_open = abs(load_p - $load_open_n)
    if mismatch > $load_mismatch
      set load_mismatch = "$&mismatch"
    end
    if mismatch_open > $load_mismatch
      set load_mismatch = "$&mismatch_open"
    end
  end
  if $state > 1
    let mismatch = abs(load_p - load_n)
    if mismatch > $load_mismatch
      set load_mismatch = "$&mismatch"
    end
  end
end

echo "gain_change_db = $gain_change"
echo "s11_change_db = $s11_change"
echo "balance_change_db = $balance_change"
echo "phase_change_deg = $phase_change"
echo "load_max_ff = $load_max"

* Front-end current with no tone: enabled and idle after one decision,
* then with DET_EN low from 300 ns
alter Vdeten dc = supply
alter Vselp dc = 0
alter Vseln dc = 0
tran 1n 700n
meas tran front_on avg i(Vfront) from=200n to=290n
meas tran front_off avg i(Vfront) from=600n to=700n
let current_ua = -1e6*front_on
let leakage_na = -1e9*front_off
echo "current_ua = $&current_ua"
echo "leakage_na = $&leakage_na"
echo "load_mismatch_ff = $load_mismatch"
.endc
.end
