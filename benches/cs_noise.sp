Gumbal cs_noise: drain noise of the CS device at its circuit bias
* ---------------------------------------------------------------------------
* cs_noise.sp    CS device drain noise against 4kT gm
* ---------------------------------------------------------------------------
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_lna.spice
.include benches/fixture.spice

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
* drop, so the device sees the circuit's Vsb without being degenerated.
* Hsense turns the drain current into SENSE at 1 V/A without noise or
* loading, and Btemp reads the simulation temperature for 4kT.
XMcs   DRAIN     GATE   SOURCE_CS 0 sky130_fd_pr__nfet_01v8 w=320 l=0.15
+      nf=64 ad=46.4 as=55.1 pd=338.56 ps=402.04
Vgate  GATE      0      dc 0.85 ac 1
Vsrc   SOURCE_CS 0      0
Vdrain SUPPLY    0      0.3
Vmeter SUPPLY    DRAIN  0
Hsense SENSE     0      Vmeter 1
Btemp  CELSIUS   0      V = temper

.control
set num_threads=1

* circuit operating point
op
let circuit_vds = v(xdut.xcore.cassrc) - v(xdut.xcore.cssrc)
let circuit_vs = v(xdut.xcore.cssrc)
let drain_voltage = circuit_vs + circuit_vds
let four_kt = 4*1.380649e-23*(v(celsius) + 273.15)
set source_voltage = "$&circuit_vs"
set drain_voltage = "$&drain_voltage"
set four_kt = "$&four_kt"
echo "circuit_vds_v = $&circuit_vds"
alter vsrc dc = $source_voltage

* The circuit's current, then a tenth of its density
foreach label 7ma 0ma7
  if $label = 7ma
    set drain_current = 7e-3
  else
    set drain_current = 0.7e-3
  end

  * Gate voltage by Newton steps. Vectors stay in the plot of the op that
  * made them, so the gate voltage is carried in a shell variable.
  alter vdrain dc = $drain_voltage
  set gate_voltage = 0.85
  repeat 12
    alter vgate dc = $gate_voltage
    op
    let next = $gate_voltage + ($drain_current - i(vmeter))/@m.xmcs.msky130_fd_pr__nfet_01v8[gm]
    set gate_voltage = "$&next"
  end
  alter vgate dc = $gate_voltage
  op
  let id_ma = i(vmeter)*1e3
  let gm = @m.xmcs.msky130_fd_pr__nfet_01v8[gm]
  let gm_ms = gm*1e3
  set gm = "$&gm"
  echo "id_ma_$label = $&id_ma"
  echo "gm_ms_$label = $&gm_ms"

  * drain noise, all of it from the lone device
  noise v(SENSE) Vgate lin 2 0.9e9 2.45e9 1
  setplot previous
  let sid = onoise_spectrum^2
  let sid_device = onoise.m.xmcs.msky130_fd_pr__nfet_01v8^2
  let flicker = onoise.m.xmcs.msky130_fd_pr__nfet_01v8.1overf^2
  let factor = sid/($four_kt*$gm)
  let flicker_factor = flicker/($four_kt*$gm)
  let outside = abs(sid - sid_device)/sid
  let outside_max = vecmax(outside)
  let factor_0g9 = factor[0]
  let factor_2g45 = factor[1]
  let flicker_0g9 = flicker_factor[0]
  let flicker_2g45 = flicker_factor[1]
  echo "outside_$label = $&outside_max"
  echo "factor_0g9_$label = $&factor_0g9"
  echo "factor_2g45_$label = $&factor_2g45"
  echo "flicker_0g9_$label = $&flicker_0g9"
  echo "flicker_2g45_$label = $&flicker_2g45"
end
.endc
.end
