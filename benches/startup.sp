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

* Timed runs, first the supply ramp with EN tied high (event at the end of
* the ramp, 10 us), then the EN edge with the supply up (event at 12 us).
* Each run lasts 12 us past its event. A run that settles before its event
* counts as 0, and one still outside the band at its end never settled and
* reports its whole window.
alterparam kick=0
set time_us = 0
foreach follow 1 0
  alterparam follow=$follow
  reset
  let event = 12e-6 - 2e-6*$follow
  let stop = event + 12e-6
  set event = $&event
  set stop = $&stop
  tran 5n $stop uic
  let cg_error = abs(v(xdut.xcore.sinksrc)/$reference_cg - 1)
  let cs_error = abs(v(xdut.xcore.cssrc)/$reference_cs - 1)
  let last = vecmax((cg_error gt 0.01)*time)
  let cs_last = vecmax((cs_error gt 0.01)*time)
  if cs_last gt last
    let last = cs_last
  end
  let settle = last - $event
  if settle lt 0
    let settle = 0
  end
  echo "settling with EN following the supply ($follow): $&settle s"
  let settle = settle*1e6
  if settle gt $time_us
    set time_us = $&settle
  end
end

echo "reference: sink $reference_cg V, degeneration $reference_cs V"
echo "time_us = $time_us"
.endc
.end
