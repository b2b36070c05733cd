Gumbal tran: whole circuit from enable, two tones
* ---------------------------------------------------------------------------
* tran.sp    Differential gain from waveforms after enable
* ---------------------------------------------------------------------------
* EN rises at 0.2 us with the supply up. After the bias has settled, an
* 868 MHz tone of 60 cycles starts at 3.0 us and a 2.45 GHz tone of 150
* cycles at 3.08 us, each 2 mV at the source. Each gain comes from a
* correlation over 40 and 100 whole cycles, after 20 ns of the tone.
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_lna.spice
.include benches/fixture.spice

.param flow=868e6 fhigh=2.45e9 tlow=3.0u thigh=3.08u amplitude=2m

Vsup   VDD    0      {vdd}
Ven    ENABLE 0      pwl(0 0 0.2u 0 0.201u {vdd})
Ren    ENABLE EN     1k
* Each burst ends on a zero crossing, so the source stays continuous.
Blow   PORT   MID    v = {amplitude}*sin(2*pi*flow*(time - tlow))
+                    *(time > tlow)*(time < tlow + 60/flow)
Bhigh  MID    0      v = {amplitude}*sin(2*pi*fhigh*(time - thigh))
+                    *(time > thigh)*(time < thigh + 150/fhigh)
Rsrc   PORT   SOURCE 50

.control
set num_threads=1
save v(OUTP) v(OUTN) v(RFIN)
tran 10p 3.145u 0 10p uic

* correlation windows
let low_start  = 3.0e-6 + 20e-9
let low_stop   = low_start + 40/868e6
let high_start = 3.08e-6 + 20e-9
let high_stop  = high_start + 100/2.45e9

* The input carries the 0.86 V of the RF node, so each window's mean is
* removed before the correlation to keep the window edges out of the result.
let out = v(OUTP) - v(OUTN)
let in  = v(RFIN)
meas tran out_mean_low  avg out from=$&low_start  to=$&low_stop
meas tran in_mean_low   avg in  from=$&low_start  to=$&low_stop
meas tran out_mean_high avg out from=$&high_start to=$&high_stop
meas tran in_mean_high  avg in  from=$&high_start to=$&high_stop

let phase_low  = 2*pi*868e6*time
let phase_high = 2*pi*2.45e9*time
let out_cos_low  = (out - out_mean_low)*cos(phase_low)
let out_sin_low  = (out - out_mean_low)*sin(phase_low)
let in_cos_low   = (in - in_mean_low)*cos(phase_low)
let in_sin_low   = (in - in_mean_low)*sin(phase_low)
let out_cos_high = (out - out_mean_high)*cos(phase_high)
let out_sin_high = (out - out_mean_high)*sin(phase_high)
let in_cos_high  = (in - in_mean_high)*cos(phase_high)
let in_sin_high  = (in - in_mean_high)*sin(phase_high)

meas tran oc_low  integ out_cos_low  from=$&low_start  to=$&low_stop
meas tran os_low  integ out_sin_low  from=$&low_start  to=$&low_stop
meas tran ic_low  integ in_cos_low   from=$&low_start  to=$&low_stop
meas tran is_low  integ in_sin_low   from=$&low_start  to=$&low_stop
meas tran oc_high integ out_cos_high from=$&high_start to=$&high_stop
meas tran os_high integ out_sin_high from=$&high_start to=$&high_stop
meas tran ic_high integ in_cos_high  from=$&high_start to=$&high_stop
meas tran is_high integ in_sin_high  from=$&high_start to=$&high_stop

let gain_low  = 10*log10((oc_low^2 + os_low^2)/(ic_low^2 + is_low^2))
let gain_high = 10*log10((oc_high^2 + os_high^2)/(ic_high^2 + is_high^2))
let gain = gain_low
if gain_high < gain_low
  let gain = gain_high
end
echo "tone gains: $&gain_low dB at 868 MHz, $&gain_high dB at 2.45 GHz"
echo "gain_db = $&gain"
.endc
.end
