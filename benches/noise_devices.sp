Gumbal noise_devices: noise contribution of every device
* ---------------------------------------------------------------------------
* noise_devices.sp    Device noise spectra for the datasheet breakdown
* ---------------------------------------------------------------------------
* Run outside CI (make noise-breakdown). The spectra of every device go to
* noise_devices.txt in the run folder, for scripts/noise_breakdown.tcl.
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_lna.spice
.include benches/fixture.spice

Vsup   VDD    0      {vdd}
Ven    ENABLE 0      {vdd}
Ren    ENABLE EN     1k
Vrf    PORT   0      dc 0 ac 1
Rsrc   PORT   SOURCE 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(OUTP, OUTN) Vrf lin 2 0.9e9 2.45e9 1
setplot noise1
wrdata noise_devices.txt all
let source_density = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum^2/source_density)
let nf_0g9 = nf[0]
let nf_2g45 = nf[1]
echo "nf_0g9_db = $&nf_0g9"
echo "nf_2g45_db = $&nf_2g45"
.endc
.end
