Gumbal cs_noise: drain noise of the CS device at its circuit bias
* ---------------------------------------------------------------------------
* cs_noise.sp    CS device drain noise against 4kT gm
* ---------------------------------------------------------------------------
* Run outside CI by scripts/cs_noise.tcl, which writes header.spice and
* cells.spice into the run folder and passes temperature (C) and
* drain_current (A) with -D.
.include header.spice
.include cells.spice

* ---------------------------------------------------------------------------
* LNA at trim code 8, for the operating point of XMcs
* ---------------------------------------------------------------------------
Vsup   VDD    0      {vdd}
Ven    ENABLE 0      {vdd}
Ren    ENABLE EN     1k
Vrf    PORT   0      0
Rsrc   PORT   SOURCE 50

* ---------------------------------------------------------------------------
* Lone copy of XMcs
* ---------------------------------------------------------------------------
* The source is held by an ideal source at the circuit's degeneration
* drop. The device then sees the circuit's Vsb without being degenerated.
* Hsense turns the drain current into SENSE at 1 V/A without noise or
* loading.
XMcs   DRAIN     GATE   SOURCE_CS 0 sky130_fd_pr__nfet_01v8 w=320 l=0.15
+      nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14
Vgate  GATE      0      dc 0.85 ac 1
Vsrc   SOURCE_CS 0      0
Vdrain SUPPLY    0      0.3
Vmeter SUPPLY    DRAIN  0
Hsense SENSE     0      Vmeter 1

.control
if $?temperature = 0
  set temperature = 27
end
if $?drain_current = 0
  set drain_current = 7e-3
end
option temp = $temperature

* Circuit operating point
op
let circuit_vds = v(xdut.xcore.cassrc) - v(xdut.xcore.cssrc)
let circuit_vs = v(xdut.xcore.cssrc)
let circuit_id = @m.xdut.xcore.xmcs.msky130_fd_pr__nfet_01v8[id]
let drain_voltage = circuit_vs + circuit_vds
set source_voltage = "$&circuit_vs"
set drain_voltage = "$&drain_voltage"
echo "circuit_vds = $&circuit_vds"
echo "circuit_vs = $&circuit_vs"
echo "circuit_id = $&circuit_id"
alter vsrc dc = $source_voltage
alter vdrain dc = $drain_voltage

* Gate voltage for the drain current
* Vectors stay in the plot of the op that made them, so the gate voltage
* is carried between Newton steps in a shell variable.
set gate_voltage = 0.85
repeat 12
  alter vgate dc = $gate_voltage
  op
  let next = $gate_voltage + ($drain_current - i(vmeter)) / @m.xmcs.msky130_fd_pr__nfet_01v8[gm]
  set gate_voltage = "$&next"
end
alter vgate dc = $gate_voltage
op
let id = i(vmeter)
let vgs = v(GATE) - v(SOURCE_CS)
let vds = v(DRAIN) - v(SOURCE_CS)
let gm = @m.xmcs.msky130_fd_pr__nfet_01v8[gm]
let gds = @m.xmcs.msky130_fd_pr__nfet_01v8[gds]
echo "id = $&id"
echo "vgs = $&vgs"
echo "vds = $&vds"
echo "gm = $&gm"
echo "gds = $&gds"

* gds at Vds = 0 and the same Vgs
alter vdrain dc = $source_voltage
op
let gd0 = @m.xmcs.msky130_fd_pr__nfet_01v8[gds]
echo "gd0 = $&gd0"
alter vdrain dc = $drain_voltage

* Drain noise
noise v(SENSE) Vgate lin 2 0.9e9 2.45e9 1
setplot previous
let sid = onoise_spectrum^2
let sid_device = onoise.m.xmcs.msky130_fd_pr__nfet_01v8^2
let sid_flicker = onoise.m.xmcs.msky130_fd_pr__nfet_01v8.1overf^2
let sid_channel = onoise.m.xmcs.msky130_fd_pr__nfet_01v8.id^2
let sid_0g9 = sid[0]
let sid_2g45 = sid[1]
let device_0g9 = sid_device[0]
let device_2g45 = sid_device[1]
let flicker_0g9 = sid_flicker[0]
let flicker_2g45 = sid_flicker[1]
let channel_0g9 = sid_channel[0]
let channel_2g45 = sid_channel[1]
echo "sid_0g9 = $&sid_0g9"
echo "sid_2g45 = $&sid_2g45"
echo "sid_device_0g9 = $&device_0g9"
echo "sid_device_2g45 = $&device_2g45"
echo "sid_flicker_0g9 = $&flicker_0g9"
echo "sid_flicker_2g45 = $&flicker_2g45"
echo "sid_channel_0g9 = $&channel_0g9"
echo "sid_channel_2g45 = $&channel_2g45"
.endc
.end
