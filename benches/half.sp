Gumbal half: CS-path gain with the half-weight segment held and in trial
* ---------------------------------------------------------------------------
* half.sp    Half-weight segment, held and trial levels
* ---------------------------------------------------------------------------
* The top level ties HALF high, so this deck joins the three cells itself and
* drives HALF from a source. The top level's estimated wire loads are left
* out, because they load every state alike.
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice

Xcore  RFIN CGOUT CSOUT SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS
+      TRIM3 TRIM2 TRIM1 TRIM0 HALF VDD 0 gumbal_core
Xbias  IBIAS EN SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS SFGATE SFSINK
+      TRIM3 TRIM2 TRIM1 TRIM0 HALF VDD 0 gumbal_bias
Xsf    CGOUT CSOUT OUTP OUTN SFGATE SFSINK VDD 0 gumbal_sf

Vsup   VDD    0      {vdd}
Ven    ENABLE 0      {vdd}
Ren    ENABLE EN     1k
Vrf    PORT   0      dc 0 ac 1
Rsrc   PORT   SOURCE 50
Cblock SOURCE RFIN   1n
Cpad   RFIN   0      100f
Cloadp OUTP   0      200f
Cloadn OUTN   0      200f
Iref   0      IBIAS  20u
Rshunt IBIAS  0      1g

* trim word and HALF, each through 1 kohm
Vtrim3 BIT3   0      0
Vtrim2 BIT2   0      0
Vtrim1 BIT1   0      0
Vtrim0 BIT0   0      0
Vhalf  BITH   0      {vdd}
Rtrim3 BIT3   TRIM3  1k
Rtrim2 BIT2   TRIM2  1k
Rtrim1 BIT1   TRIM1  1k
Rtrim0 BIT0   TRIM0  1k
Rhalf  BITH   HALF   1k

.control
set num_threads=1
let supply = @Vsup[dc]

* CS-path gain at 2.45 GHz, held (HALF high) at the codes on either side of
* 0, 8 and 15, then in trial (HALF low) at 0, 8 and 15
foreach state 1 0
  alter Vhalf dc = $state*supply
  if $state = 1
    set codes = ( 0 1 8 9 14 15 )
  else
    set codes = ( 0 8 15 )
  end
  foreach code $codes
    let level = $code
    alter Vtrim3 dc = floor(level/8)*supply
    alter Vtrim2 dc = (floor(level/4) - 2*floor(level/8))*supply
    alter Vtrim1 dc = (floor(level/2) - 2*floor(level/4))*supply
    alter Vtrim0 dc = (level - 2*floor(level/2))*supply
    ac lin 1 2.45e9 2.45e9
    let gain_db = db(v(OUTN)/v(RFIN))
    echo "cs_gain_db half $state code $code = $&gain_db"

    * kept in the const plot, whole, for the sums below
    set analysis = $curplot
    setplot const
    if $state = 1
      let held$code = {$analysis}.gain_db
    else
      let trial$code = {$analysis}.gain_db
    end
  end
end
setplot const

* Drop from held to trial in steps of the held level. The step at a code is
* to the next code up, and at code 15 from code 14.
let step_0  = held1 - held0
let step_8  = held9 - held8
let step_15 = held15 - held14
let drop_0  = (held0 - trial0)/step_0
let drop_8  = (held8 - trial8)/step_8
let drop_15 = (held15 - trial15)/step_15
echo "drop_code0_steps = $&drop_0"
echo "drop_code8_steps = $&drop_8"
echo "drop_code15_steps = $&drop_15"
let drops = vector(3)
let drops[0] = drop_0
let drops[1] = drop_8
let drops[2] = drop_15
let drop_min = vecmin(drops)
let drop_max = vecmax(drops)
echo "drop_min_steps = $&drop_min"
echo "drop_max_steps = $&drop_max"
.endc
.end
