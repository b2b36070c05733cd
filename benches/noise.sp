Gumbal noise: noise figure at 0.9 and 2.45 GHz
* ---------------------------------------------------------------------------
* noise.sp    Noise figure with the source at 290 K
* ---------------------------------------------------------------------------
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_lna.spice
.include benches/fixture.spice

Vsup   VDD    0      {vdd}
Ven    ENABLE 0      {vdd}
Ren    ENABLE EN     1k
Vrf    PORT   0      dc 0 ac 1

* The source resistor is noiseless and its 290 K noise is added below, so the
* figure is referred to a 290 K source at every corner temperature.
Rsrc   PORT   SOURCE 50 noisy=0

.control
set num_threads=1
noise v(OUTP, OUTN) Vrf lin 85 0.4e9 2.5e9 1
setplot noise1
let source_density = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum^2/source_density)

* 0.9 and 2.45 GHz are points 20 and 82 of the sweep
let nf_0g9 = nf[20]
let nf_2g45 = nf[82]
echo "nf_0g9_db = $&nf_0g9"
echo "nf_2g45_db = $&nf_2g45"

* sweep for the plots
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.txt nf
.endc
.end
