Gumbal headroom: saturation margins after enable
* ---------------------------------------------------------------------------
* headroom.sp    Smallest Vds - Vdsat over the biased devices
* ---------------------------------------------------------------------------
* The margins are read at the end of a transient from enable, because a
* failed operating point falls back silently to a transient one. Devices of
* gumbal_core are renumbered when the cell is extracted, so each of them is
* read from a probe copy here, driven by its terminal voltages through
* voltage-controlled sources. The probes load nothing, and their sizes must
* follow lna/gumbal_core.spice (tests/test_headroom.py compares them).
.include lna/gumbal_core.spice
.include lna/gumbal_bias.spice
.include lna/gumbal_sf.spice
.include lna/gumbal_lna.spice
.include benches/fixture.spice

Vsup   VDD    0      {vdd}
Ven    ENABLE 0      pwl(0 0 0.2u 0 0.201u {vdd})
Ren    ENABLE EN     1k
Vrf    PORT   0      0
Rsrc   PORT   SOURCE 50

* ---------------------------------------------------------------------------
* Probe copies of the core devices
* ---------------------------------------------------------------------------
Ecg_d   cg_d   0 xdut.xcore.cgmid   0 1
Ecg_g   cg_g   0 xdut.cgbias        0 1
Ecg_s   cg_s   0 rfin               0 1
XPcg    cg_d cg_g cg_s 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+       ad=29 as=36.25 pd=211.6 ps=264.5

Ecgc_d  cgc_d  0 xdut.cgout         0 1
Ecgc_g  cgc_g  0 xdut.cgcas         0 1
Ecgc_s  cgc_s  0 xdut.xcore.cgmid   0 1
XPcgc   cgc_d cgc_g cgc_s 0 sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=30
+       ad=17.4 as=23.2 pd=128.7 ps=171.6

Esink_d sink_d 0 rfin               0 1
Esink_g sink_g 0 xdut.sinkbias      0 1
Esink_s sink_s 0 xdut.xcore.sinksrc 0 1
XPsink  sink_d sink_g sink_s 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.4

Ecs_d   cs_d   0 xdut.xcore.cassrc  0 1
Ecs_g   cs_g   0 xdut.xcore.csgate  0 1
Ecs_s   cs_s   0 xdut.xcore.cssrc   0 1
XPcs    cs_d cs_g cs_s 0 sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64
+       ad=46.4 as=55.1 pd=338.56 ps=402.04

Ecas_d  cas_d  0 xdut.csout         0 1
Ecas_g  cas_g  0 xdut.casbias       0 1
Ecas_s  cas_s  0 xdut.xcore.cassrc  0 1
XPcas   cas_d cas_g cas_s 0 sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64
+       ad=46.4 as=55.1 pd=338.56 ps=402.04

.control
set num_threads=1

* signal path and replicas, then the CG gate replica pfet
save v(rfin)
save @m.xpcg.msky130_fd_pr__nfet_01v8[vds] @m.xpcg.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpcgc.msky130_fd_pr__nfet_01v8[vds] @m.xpcgc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpsink.msky130_fd_pr__nfet_01v8[vds] @m.xpsink.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpcs.msky130_fd_pr__nfet_01v8[vds] @m.xpcs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpcas.msky130_fd_pr__nfet_01v8[vds] @m.xpcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsf.xmfp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsf.xmfp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsf.xmfn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsf.xmfn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsf.xmsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsf.xmsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsf.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmsinkr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmsinkr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmcgr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmcgr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmcsc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmcsc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmcsr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmcsr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmcasr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmcasr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmsfr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmsfr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmibd.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmibd.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmibm.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmibm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmlown.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmlown.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmcore1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmcore1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmcore2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmcore2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmcore3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmcore3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmcore4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmcore4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmcore5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmcore5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmsinkp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmsinkp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmcsp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmcsp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmcasp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmcasp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmsfp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmsfp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmsfpd.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmsfpd.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmlowp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmlowp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmcorep1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmcorep1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmcorep2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmcorep2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmcgp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmcgp.msky130_fd_pr__pfet_01v8[vdsat]

* branch currents for the operating-point table
save @m.xpcg.msky130_fd_pr__nfet_01v8[id] @m.xpcs.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsf.xmfp.msky130_fd_pr__nfet_01v8[id] vsup#branch

* One pass a trim code, each from enable. Code 8 gives the operating point.
* Codes 0 and 15 hold the largest and the smallest degeneration, so the CS
* stack and its replica are read at both ends of the range.
set margin_min = 10
set pfet_min = 10
set cascode_min = 10
set worst = none
set cs_low = 1e3
set cs_high = 0
foreach code 8 0 15
  let level = $code
  let supply = @vsup[dc]
  alter Vtrim3 dc = floor(level/8)*supply
  alter Vtrim2 dc = (floor(level/4) - 2*floor(level/8))*supply
  alter Vtrim1 dc = (floor(level/2) - 2*floor(level/4))*supply
  alter Vtrim0 dc = (level - 2*floor(level/2))*supply

  tran 10n 6u uic
  let last = length(time) - 1

  * margins, pfets by magnitude
  let m_xpcg = @m.xpcg.msky130_fd_pr__nfet_01v8[vds][last] - @m.xpcg.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xpcgc = @m.xpcgc.msky130_fd_pr__nfet_01v8[vds][last] - @m.xpcgc.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xpsink = @m.xpsink.msky130_fd_pr__nfet_01v8[vds][last] - @m.xpsink.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xpcs = @m.xpcs.msky130_fd_pr__nfet_01v8[vds][last] - @m.xpcs.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xpcas = @m.xpcas.msky130_fd_pr__nfet_01v8[vds][last] - @m.xpcas.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmfp = @m.xdut.xsf.xmfp.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xsf.xmfp.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmfn = @m.xdut.xsf.xmfn.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xsf.xmfn.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmsp = @m.xdut.xsf.xmsp.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xsf.xmsp.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmsn = @m.xdut.xsf.xmsn.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xsf.xmsn.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmsinkr = @m.xdut.xbias.xmsinkr.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmsinkr.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmcgr = @m.xdut.xbias.xmcgr.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmcgr.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmcsc = @m.xdut.xbias.xmcsc.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmcsc.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmcsr = @m.xdut.xbias.xmcsr.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmcsr.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmcasr = @m.xdut.xbias.xmcasr.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmcasr.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmsfr = @m.xdut.xbias.xmsfr.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmsfr.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmibd = @m.xdut.xbias.xmibd.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmibd.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmibm = @m.xdut.xbias.xmibm.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmibm.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmlown = @m.xdut.xbias.xmlown.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmlown.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmcore1 = @m.xdut.xbias.xmcore1.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmcore1.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmcore2 = @m.xdut.xbias.xmcore2.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmcore2.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmcore3 = @m.xdut.xbias.xmcore3.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmcore3.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmcore4 = @m.xdut.xbias.xmcore4.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmcore4.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmcore5 = @m.xdut.xbias.xmcore5.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xbias.xmcore5.msky130_fd_pr__nfet_01v8[vdsat][last]
  let m_xmsinkp = abs(@m.xdut.xbias.xmsinkp.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xbias.xmsinkp.msky130_fd_pr__pfet_01v8[vdsat][last])
  let m_xmcsp = abs(@m.xdut.xbias.xmcsp.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xbias.xmcsp.msky130_fd_pr__pfet_01v8[vdsat][last])
  let m_xmcasp = abs(@m.xdut.xbias.xmcasp.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xbias.xmcasp.msky130_fd_pr__pfet_01v8[vdsat][last])
  let m_xmsfp = abs(@m.xdut.xbias.xmsfp.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xbias.xmsfp.msky130_fd_pr__pfet_01v8[vdsat][last])
  let m_xmsfpd = abs(@m.xdut.xbias.xmsfpd.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xbias.xmsfpd.msky130_fd_pr__pfet_01v8[vdsat][last])
  let m_xmlowp = abs(@m.xdut.xbias.xmlowp.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xbias.xmlowp.msky130_fd_pr__pfet_01v8[vdsat][last])
  let m_xmcorep1 = abs(@m.xdut.xbias.xmcorep1.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xbias.xmcorep1.msky130_fd_pr__pfet_01v8[vdsat][last])
  let m_xmcorep2 = abs(@m.xdut.xbias.xmcorep2.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xbias.xmcorep2.msky130_fd_pr__pfet_01v8[vdsat][last])
  let m_xmcgp = abs(@m.xdut.xbias.xmcgp.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xdut.xbias.xmcgp.msky130_fd_pr__pfet_01v8[vdsat][last])

  * smallest margin
  foreach name m_xpcg m_xpcgc m_xpsink m_xpcs m_xpcas m_xmfp
+ m_xmfn m_xmsp m_xmsn m_xmsinkr m_xmcgr m_xmcsc
+ m_xmcsr m_xmcasr m_xmsfr m_xmibd m_xmibm m_xmlown
+ m_xmcore1 m_xmcore2 m_xmcore3 m_xmcore4 m_xmcore5 m_xmsinkp
+ m_xmcsp m_xmcasp m_xmsfp m_xmsfpd m_xmlowp m_xmcorep1
+ m_xmcorep2
    let value = $name
    echo "margin $code $name $&value V"
    let smallest = $margin_min
    if value < smallest
      set margin_min = "$&value"
      set worst = "$name at code $code"
    end
  end
  * the CS cascode alone, which the CS current and R_cs squeeze first
  let cascode = m_xpcas
  let smallest = $cascode_min
  if cascode < smallest
    set cascode_min = "$&cascode"
  end

  let pfet = m_xmcgp
  echo "margin $code m_xmcgp $&pfet V"
  let smallest = $pfet_min
  if pfet < smallest
    set pfet_min = "$&pfet"
  end

  * CS current at this code
  let i_cs = @m.xpcs.msky130_fd_pr__nfet_01v8[id][last]*1e3
  echo "i_cs_code_ma $code $&i_cs"
  let bound = $cs_low
  if i_cs < bound
    set cs_low = "$&i_cs"
  end
  let bound = $cs_high
  if i_cs > bound
    set cs_high = "$&i_cs"
  end

  * operating point at the centre code
  if level = 8
    let rfin_level = v(rfin)[last]
    let i_cg_ma = @m.xpcg.msky130_fd_pr__nfet_01v8[id][last]*1e3
    let i_cs_ma = i_cs
    let i_sf_ma = @m.xdut.xsf.xmfp.msky130_fd_pr__nfet_01v8[id][last]*1e3
    let supply_mw = -vsup#branch[last]*supply*1e3
    echo "rfin_v = $&rfin_level"
    echo "i_cg_ma = $&i_cg_ma"
    echo "i_cs_ma = $&i_cs_ma"
    echo "i_sf_ma = $&i_sf_ma"
    echo "supply_mw = $&supply_mw"
  end
end

let margin_min_mv = $margin_min*1e3
let margin_cg_pfet_mv = $pfet_min*1e3
let margin_cs_cascode_mv = $cascode_min*1e3
let i_cs_spread_pct = ($cs_high/$cs_low - 1)*100
echo "smallest margin at $worst"
echo "margin_min_mv = $&margin_min_mv"
echo "margin_cg_pfet_mv = $&margin_cg_pfet_mv"
echo "margin_cs_cascode_mv = $&margin_cs_cascode_mv"
echo "i_cs_spread_pct = $&i_cs_spread_pct"
.endc
.end
