Gumbal comparator: offset, noise, current, leakage and decision time
* ---------------------------------------------------------------------------
* cmp_offset.sp    Comparator flip point, noise and timing
* ---------------------------------------------------------------------------
.include lna/gumbal_cmp.spice

.param low=0.85 high=1.3 span=5m steps=50 period=40n width=19.9n
+      noise=0 level=0 drive=0 rsample=37k enable=1

* ---------------------------------------------------------------------------
* Supply, enable and strobe
* ---------------------------------------------------------------------------
* One strobe every two cycles of a 50 MHz clock, high for one cycle
Vsup   VDD     0       {vdd}
Ven    DET_EN  0       pwl(0 {vdd} 100n {vdd} 100.1n {vdd*enable})
Vstb   STROBE  0       pulse(0 {vdd} 40n 100p 100p {width} {period})

* flip-flop D input and its route
Cload  DEC     0       5f

* ---------------------------------------------------------------------------
* Samples
* ---------------------------------------------------------------------------
.param ramp={steps*period} start=20n lowend={start + 2*ramp}
+      highstart={lowend + 10*period} highend={highstart + 2*ramp}

* input difference, up and back down at each common mode
Vramp  DIFF    STEP    pwl(0 {-span} {start} {-span} {start + ramp} {span}
+                          {lowend} {-span} {highstart} {-span}
+                          {highstart + ramp} {span} {highend} {-span})

* timing run, one step after each of the first two decisions
Vstep  STEP    0       pwl(0 {level - drive} 65n {level - drive}
+                          65.1n {level + drive} {period + 65n} {level + drive}
+                          {period + 65.1n} {level - drive})

Vcm    CM      0       pwl(0 {low} {lowend} {low} {lowend + 100n} {high})
Bsp    SOURCEP 0       v = v(CM) + 0.5*v(DIFF)
Bsn    SOURCEN 0       v = v(CM) - 0.5*v(DIFF)

* Detector output resistance into plain capacitors standing for the
* sampling capacitors. The resistors are noiseless, as the detector's
* noise is not the comparator's.
Rsp    SOURCEP SAMPP   {rsample} noisy=0
Rsn    SOURCEN SAMPN   {rsample} noisy=0
Csp    SAMPP   0       1p
Csn    SAMPN   0       1p

* Comparator noise in series with INP, a new value 10 ns ahead of each
* strobe. The flip point is read on SAMPP - SAMPN, so it carries the full
* noise value of its strobe.
Vnoise INP     SAMPP   dc 0 ac 1 trrandom(2 {period} 30n {noise} 0)

Xdut   INP SAMPN STROBE DET_EN DEC VDD 0 gumbal_cmp

.control
set num_threads=1

* ramp times, as in the parameters above
let period = 40e-9
let ramp = 50*period
let low_top = 20e-9 + ramp
let low_end = low_top + ramp
let high_start = low_end + 10*period
let high_top = high_start + ramp
let high_end = high_top + ramp

* ---------------------------------------------------------------------------
* Input-referred noise
* ---------------------------------------------------------------------------
* Output noise of the preamplifier at rest from 1 kHz up, limited by its own
* bandwidth, divided by its gain at 1 kHz. This is an estimate for a clocked
* circuit, because .noise sees neither the latch nor the sampling in time.
noise v(xdut.amp2p, xdut.amp2n) Vnoise dec 20 1k 10g
let gain = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]
let noise_v = noise2.onoise_total/gain
let noise_uv = noise_v*1e6
set noise_value = $&noise_v
set noise_uv = $&noise_uv
alterparam noise = $noise_value
reset

* ---------------------------------------------------------------------------
* Flip points
* ---------------------------------------------------------------------------
* A flip point is the midpoint between the strobe that changed DEC and the
* one before it. A ramp on which DEC never changes leaves its measure
* failed, which voids the run.
tran 0.1n $&high_end
meas tran supply find v(VDD) at=1n
let half = supply/2
set half = $&half
set supply = $&supply
let sample_diff = v(SAMPP) - v(SAMPN)
meas tran current avg i(Vsup) from=40n to=$&high_end

meas tran low_rise when v(DEC)=$half rise=1 from=45n to=$&low_top
meas tran low_fall when v(DEC)=$half fall=1 from=$&low_top to=$&low_end
meas tran high_rise when v(DEC)=$half rise=1 from=$&high_start to=$&high_top
meas tran high_fall when v(DEC)=$half fall=1 from=$&high_top to=$&high_end

let strobe1 = 40e-9 + floor((low_rise - 40e-9)/period)*period
let strobe2 = 40e-9 + floor((low_fall - 40e-9)/period)*period
let strobe3 = 40e-9 + floor((high_rise - 40e-9)/period)*period
let strobe4 = 40e-9 + floor((high_fall - 40e-9)/period)*period
let before1 = strobe1 - period
let before2 = strobe2 - period
let before3 = strobe3 - period
let before4 = strobe4 - period
meas tran low_up find sample_diff at=$&strobe1
meas tran low_up_before find sample_diff at=$&before1
meas tran low_down find sample_diff at=$&strobe2
meas tran low_down_before find sample_diff at=$&before2
meas tran high_up find sample_diff at=$&strobe3
meas tran high_up_before find sample_diff at=$&before3
meas tran high_down find sample_diff at=$&strobe4
meas tran high_down_before find sample_diff at=$&before4

let flip_low_up = (low_up + low_up_before)/2
let flip_low_down = (low_down + low_down_before)/2
let flip_high_up = (high_up + high_up_before)/2
let flip_high_down = (high_down + high_down_before)/2
let offset_low = (flip_low_up + flip_low_down)*500
let offset_high = (flip_high_up + flip_high_down)*500
let hysteresis_low = (flip_low_up - flip_low_down)*1000
let hysteresis_high = (flip_high_up - flip_high_down)*1000
let current_ua = -current*1e6
set offset_low = $&offset_low
set offset_high = $&offset_high
set hysteresis_low = $&hysteresis_low
set hysteresis_high = $&hysteresis_high
set current_ua = $&current_ua

* ---------------------------------------------------------------------------
* Decision time
* ---------------------------------------------------------------------------
* About 1 mV either side of the low flip point, without noise, with strobes
* far enough apart for the samples to settle
let level = offset_low/1000
set level = $&level
alterparam noise = 0
alterparam span = 0
alterparam level = $level
alterparam drive = 1m
alterparam period = 300n
reset
tran 0.1n 680n
meas tran strobe_up when v(STROBE)=$half rise=2
meas tran strobe_down when v(STROBE)=$half rise=3
meas tran dec_up when v(DEC)=$half rise=1 from=$&strobe_up
meas tran dec_down when v(DEC)=$half fall=1 from=$&strobe_down
let decision = dec_up - strobe_up
if dec_down - strobe_down > decision
  let decision = dec_down - strobe_down
end
let decision_ns = decision*1e9
set decision_ns = $&decision_ns

* ---------------------------------------------------------------------------
* Kick on held samples
* ---------------------------------------------------------------------------
* Largest change of SAMPP - SAMPN over one strobe, high and low phase, with
* the samples held and 1 mV between them
alterparam level = 1m
alterparam drive = 0
alterparam period = 40n
alterparam rsample = 1t
reset
tran 0.02n 80n
let sample_diff = v(SAMPP) - v(SAMPN)
meas tran held find sample_diff at=39n
meas tran held_max max sample_diff from=39n to=80n
meas tran held_min min sample_diff from=39n to=80n
let kick_uv = (held_max - held)*1e6
if held - held_min > held_max - held
  let kick_uv = (held - held_min)*1e6
end
set kick_uv = $&kick_uv

* ---------------------------------------------------------------------------
* Leakage
* ---------------------------------------------------------------------------
* One strobe, then DET_EN falls at 100 ns. DEC must hold a logic level.
alterparam rsample = 80k
alterparam period = 1
alterparam enable = 0
reset
tran 1n 1u
meas tran leak avg i(Vsup) from=800n to=1u
meas tran dec_off find v(DEC) at=1u
let leak_na = -leak*1e9
set leak_na = $&leak_na
if dec_off > 0.1*$supply & dec_off < 0.9*$supply
  echo "Error: DEC is not at a logic level with DET_EN low"
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
echo "offset_low_mv = $offset_low"
echo "offset_high_mv = $offset_high"
echo "hysteresis_low_mv = $hysteresis_low"
echo "hysteresis_high_mv = $hysteresis_high"
echo "noise_uv = $noise_uv"
echo "current_ua = $current_ua"
echo "leak_na = $leak_na"
echo "decision_ns = $decision_ns"
echo "kick_uv = $kick_uv"
.endc
.end
