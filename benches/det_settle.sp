Gumbal det_settle: sample settling after a code step and a selector change
* ---------------------------------------------------------------------------
* det_settle.sp    Time for a sample to come within 0.1 dB
* ---------------------------------------------------------------------------
* Four runs with the -25 dBm tone on. The detector is zeroed for the first
* 60 ns and has settled at code 8 by 400 ns. Then the code steps to 0 with
* the detector on OUTP, to 0 and to 15 with it on OUTN, and the detector
* moves from OUTP to OUTN. Code 15 moves OUTP by little, so its OUTP run is
* left out. The final value is the mean over 1200 to 1300 ns. At 1300 ns
* the tone rises by 0.1 dB, and the change of the sample sets the band.
* The settling time is the last time the sample lies outside the band.
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_det.spice
.include lna/gumbal_cmp.spice
.include lna/gumbal_lna.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* -25 dBm available from 50 ohm, 0.1 dB more from 1300 ns
.param tone=35.57m
.param final_code=0 start_n=0 end_n=0

Vsup   VDD    0      {vdd}
Ven    ENABLE 0      {vdd}
Ren    ENABLE EN     1k
Brf    PORT   0      v = {tone}*sin(2*pi*2.45e9*time)*(1 + 0.011579*(time > 1300n))
Rsrc   PORT   SOURCE 50

* ---------------------------------------------------------------------------
* LNA in its application, trim from code 8 to the final code at 400 ns
* ---------------------------------------------------------------------------
Xdut   RFIN OUTP OUTN IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 gumbal_lna
Cblock SOURCE RFIN 1n
Cpad   RFIN   0    100f
Cloadp OUTP   0    200f
Cloadn OUTN   0    200f
Iref   0      IBIAS 20u
Rshunt IBIAS  0     1g

Vtrim3 BIT3   0    pwl(0 {vdd} 400n {vdd} 400.1n {vdd*floor(final_code/8)})
Vtrim2 BIT2   0    pwl(0 0 400n 0 400.1n {vdd*(floor(final_code/4) - 2*floor(final_code/8))})
Vtrim1 BIT1   0    pwl(0 0 400n 0 400.1n {vdd*(floor(final_code/2) - 2*floor(final_code/4))})
Vtrim0 BIT0   0    pwl(0 0 400n 0 400.1n {vdd*(final_code - 2*floor(final_code/2))})
Xbt3   BIT3 0 0 VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
Xbt2   BIT2 0 0 VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
Xbt1   BIT1 0 0 VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
Xbt0   BIT0 0 0 VDD VDD TRIM0 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Calibration controls through standard-cell buffers
* ---------------------------------------------------------------------------
* The detector sees OUTN from the start when start_n is 1 and from 400 ns
* when end_n is 1. SAMPN tracks whenever the run ends on OUTN, under OUTP
* with SAMPP in the selector run, as in the calibration, so that VSN starts
* from the OUTP level.
Vdeten DETEN_D 0 {vdd}
Vzero  ZERO_D  0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
Vselp  SELP_D  0 pwl(0 0 60n 0 60.1n {vdd*(1 - start_n)} 400n {vdd*(1 - start_n)}
+                    400.1n {vdd*(1 - end_n)})
Vsampp SAMPP_D 0 pwl(0 0 60n 0 60.1n {vdd*(1 - start_n)} 399n {vdd*(1 - start_n)}
+                    399.1n {vdd*(1 - end_n)})
Vseln  SELN_D  0 pwl(0 0 60n 0 60.1n {vdd*start_n} 401n {vdd*start_n} 401.1n {vdd*end_n})
Vsampn SAMPN_D 0 pwl(0 0 60n 0 60.1n {vdd*end_n})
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
set settle_code = 0
set settle_select = 0

* runs: 1 code 0 on OUTP, 2 and 3 codes 0 and 15 on OUTN, 4 selector
set codes = ( 0 0 15 8 )
set starts = ( 0 1 1 0 )
set ends = ( 0 1 1 1 )
foreach run 1 2 3 4
  alterparam final_code = $codes[$run]
  alterparam start_n = $starts[$run]
  alterparam end_n = $ends[$run]
  reset
  tran 20p 1400n 0 20p

  if $run = 1
    let sample = v(VSP)
  else
    let sample = v(VSN)
  end
  meas tran final avg sample from=1200n to=1300n
  meas tran raised avg sample from=1350n to=1400n
  let band = abs(raised - final)
  let error = abs(sample - final)
  meas tran error_peak max error from=400n to=1200n

  * A sample that never leaves the band has settled at the event.
  let settle_ns = 0
  if error_peak > band
    meas tran last_out when error=band cross=last from=400n to=1200n
    let settle_ns = 1e9*last_out - 400
  end
  echo "run $run: final $&final V, band $&band V, settled after $&settle_ns ns"
  if $run < 4
    if settle_ns > $settle_code
      set settle_code = "$&settle_ns"
    end
  else
    set settle_select = "$&settle_ns"
  end
end

echo "settle_code_ns = $settle_code"
echo "settle_select_ns = $settle_select"
.endc
.end
