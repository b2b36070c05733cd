Gumbal det_slope: calibration detector slope and ripple at -25 dBm
* ---------------------------------------------------------------------------
* det_slope.sp    Sample difference per dB of imbalance, and ripple
* ---------------------------------------------------------------------------
* The balance code comes from an AC run at 2.45 GHz over all codes, with
* the detector powered and the selector open. At the codes on either side
* of it, one transient each runs one trial as the logic does at 50 MHz:
* the detector is zeroed for 280 ns, samples OUTP on both capacitors for
* 880 ns, and OUTN on VSN alone for 280 ns. The slope is the change of
* VSP - VSN over the change of OUTP over OUTN between the two codes.
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_det.spice
.include lna/gumbal_cmp.spice
.include lna/gumbal_lna.spice
.include benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* -25 dBm available from 50 ohm
.param tone=35.57m

Vsup   VDD    0      {vdd}
Ven    ENABLE 0      {vdd}
Ren    ENABLE EN     1k
Vrf    PORT   0      dc 0 ac 1 sin(0 {tone} 2.45g)
Rsrc   PORT   SOURCE 50

* ---------------------------------------------------------------------------
* Calibration controls through standard-cell buffers
* ---------------------------------------------------------------------------
Vdeten DETEN_D 0 {vdd}
Vzero  ZERO_D  0 pwl(0 {vdd} 280n {vdd} 280.1n 0)
Vselp  SELP_D  0 pwl(0 0 280n 0 280.1n {vdd} 1180n {vdd} 1180.1n 0)
Vsampp SAMPP_D 0 pwl(0 0 280n 0 280.1n {vdd} 1160n {vdd} 1160.1n 0)
Vseln  SELN_D  0 pwl(0 0 1200n 0 1200.1n {vdd} 1500n {vdd} 1500.1n 0)
Vsampn SAMPN_D 0 pwl(0 0 280n 0 280.1n {vdd} 1480n {vdd} 1480.1n 0)
Vstrb  STRB_D  0 0

Xbden  DETEN_D 0 0 VDD VDD DETEN  sky130_fd_sc_hd__buf_2
Xbzr   ZERO_D  0 0 VDD VDD ZERO   sky130_fd_sc_hd__buf_2
Xbsp   SELP_D  0 0 VDD VDD SELP   sky130_fd_sc_hd__buf_2
Xbsap  SAMPP_D 0 0 VDD VDD SAMPP  sky130_fd_sc_hd__buf_2
Xbsn   SELN_D  0 0 VDD VDD SELN   sky130_fd_sc_hd__buf_2
Xbsan  SAMPN_D 0 0 VDD VDD SAMPN  sky130_fd_sc_hd__buf_2
Xbst   STRB_D  0 0 VDD VDD STROBE sky130_fd_sc_hd__buf_2

Xdet   OUTP OUTN SELP SELN SAMPP SAMPN ZERO DETEN IBIAS VSP VSN VDD 0 gumbal_det
Xcmp   VSP VSN STROBE DETEN DEC VDD 0 gumbal_cmp
Cdec   DEC    0      2f

.control
set num_threads=1
let supply = @Vsup[dc]

* trim bit of the given weight in a code
define bit(code, weight) floor(code/weight) - 2*floor(code/(2*weight))

* ---------------------------------------------------------------------------
* Balance code
* ---------------------------------------------------------------------------
set best_code = -1
set best_abs = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter Vtrim3 dc = bit($code, 8)*supply
  alter Vtrim2 dc = bit($code, 4)*supply
  alter Vtrim1 dc = bit($code, 2)*supply
  alter Vtrim0 dc = bit($code, 1)*supply
  ac lin 1 2.45e9 2.45e9
  let ratio_db = db(v(OUTP)) - db(v(OUTN))
  let ratio_abs = abs(ratio_db)
  if ratio_abs < $best_abs
    set best_abs = "$&ratio_abs"
    set best_code = $code
  end
end
echo "balance_code = $best_code"

* ---------------------------------------------------------------------------
* Samples at the codes on either side
* ---------------------------------------------------------------------------
let code_low = $best_code - 1
let code_high = $best_code + 1
if code_low < 0
  let code_low = 0
  let code_high = 2
end
if code_high > 15
  let code_low = 13
  let code_high = 15
end
set code_low = "$&code_low"
set code_high = "$&code_high"
set ripple_max = 0

foreach side 0 1
  let level = $code_low + $side*($code_high - $code_low)
  set code_now = "$&level"
  alter Vtrim3 dc = bit(level, 8)*supply
  alter Vtrim2 dc = bit(level, 4)*supply
  alter Vtrim1 dc = bit(level, 2)*supply
  alter Vtrim0 dc = bit(level, 1)*supply

  ac lin 1 2.45e9 2.45e9
  let ratio_db = db(v(OUTP)) - db(v(OUTN))
  set imbalance_$side = "$&ratio_db"

  tran 20p 1520n 0 20p
  meas tran sample_p avg v(VSP) from=1505n to=1520n
  meas tran sample_n avg v(VSN) from=1505n to=1520n
  meas tran ripple_p pp v(VSP) from=1159.5n to=1159.91n
  meas tran ripple_n pp v(VSN) from=1479.5n to=1479.91n
  let difference = sample_p - sample_n
  let difference_mv = 1000*difference
  set difference_$side = "$&difference_mv"
  if ripple_p > $ripple_max
    set ripple_max = "$&ripple_p"
  end
  if ripple_n > $ripple_max
    set ripple_max = "$&ripple_n"
  end
  echo "samples at code $code_now: VSP $&sample_p, VSN $&sample_n"
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let slope = ($difference_0 - $difference_1)/($imbalance_0 - $imbalance_1)
let ripple_mv = 1000*$ripple_max
echo "code_low = $code_low"
echo "code_high = $code_high"
echo "imbalance_low_db = $imbalance_0"
echo "imbalance_high_db = $imbalance_1"
echo "difference_low_mv = $difference_0"
echo "difference_high_mv = $difference_1"
echo "slope_mv_db = $&slope"
echo "ripple_mv = $&ripple_mv"
.endc
.end
