Gumbal startup: bias start-up from a supply ramp and from enable
* ---------------------------------------------------------------------------
* startup.sp    Constant-gm start-up time
* ---------------------------------------------------------------------------
* The reference is the current of a run that a 10 uA kick into the core's
* diode node forces into the started state, so that a start-up that never
* leaves the zero-current state cannot settle onto its own leakage. Each of
* the two timed runs must come within 1 percent of that reference, for the
* CG current and for the CS current (the voltages across the sink resistor
* and the degeneration), and stay there.
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_lna.spice
.include benches/fixture.spice

.param follow=1 tenable=12u kick=0

* 10 us supply ramp. EN either follows the supply (tied high) or rises at
* tenable with 1 ns edges.
Vsup   VDD    0      pwl(0 0 10u {vdd})
Ven    ENABLE 0      pwl(0 0 10u {vdd*follow} {tenable} {vdd*follow}
+                        {tenable + 1n} {vdd})
Ren    ENABLE EN     1k
Vrf    PORT   0      0
Rsrc   PORT   SOURCE 50

Ikick  0 xdut.xbias.nbias pwl(0 0 10u 0 10.001u {kick} 10.2u {kick}
+                             10.201u 0)

.control
set num_threads=1
save v(xdut.xcore.sinksrc) v(xdut.xcore.cssrc)

* forced reference
alterparam kick=10u
reset
tran 5n 20u uic
let count = length(time)
let cg = v(xdut.xcore.sinksrc)
let cs = v(xdut.xcore.cssrc)
let cg_end = cg[count - 1]
let cs_end = cs[count - 1]
set reference_cg = $&cg_end
set reference_cs = $&cs_end

* supply ramp with EN tied high
alterparam kick=0
reset
tran 5n 20u uic
let cg_error = abs(v(xdut.xcore.sinksrc)/$reference_cg - 1)
let cs_error = abs(v(xdut.xcore.cssrc)/$reference_cs - 1)
let last = vecmax((cg_error gt 0.01)*time)
let cs_last = vecmax((cs_error gt 0.01)*time)
if cs_last gt last
  let last = cs_last
end
let ramp_time = last - 10e-6
if ramp_time lt 0
  let ramp_time = 0
end
set ramp_time = $&ramp_time

* EN edge with the supply up
alterparam follow=0
reset
tran 5n 24u uic
let cg_error = abs(v(xdut.xcore.sinksrc)/$reference_cg - 1)
let cs_error = abs(v(xdut.xcore.cssrc)/$reference_cs - 1)
let last = vecmax((cg_error gt 0.01)*time)
let cs_last = vecmax((cs_error gt 0.01)*time)
if cs_last gt last
  let last = cs_last
end
let enable_time = last - 12e-6
if enable_time lt 0
  let enable_time = 0
end

* A run that settles before its event counts as 0. A run still outside the
* band at its end never settled, and then reports its whole window.
let time_us = $ramp_time
if enable_time gt time_us
  let time_us = enable_time
end
let time_us = time_us*1e6
echo "reference: sink $reference_cg V, degeneration $reference_cs V"
echo "settling: ramp $ramp_time s, enable $&enable_time s"
echo "time_us = $&time_us"
.endc
.end
