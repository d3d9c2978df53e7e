* cs_clkdrv testbench

.include benches/freqplan.inc
.param per = {1/fm}
.param gap_ps = 65
.param trim_ps = 0
.param gap = {gap_ps*1e-12}
.param trim = {trim_ps*1e-12}
.param tedge = 60p
.param on_time = {per/4 - gap - tedge + trim}
.param t0 = 200p
.param tstop = {t0 + 4.6*per}

* divider output stage stand-in
Vdiv vdiv 0 {vdd}
Vs0 s0 0 PULSE({vdd} 0 {t0 + gap/2} {tedge} {tedge} {on_time} {per})
Vs1 s1 0 PULSE({vdd} 0 {t0 + per/4 + gap/2} {tedge} {tedge} {on_time} {per})
Vs2 s2 0 PULSE({vdd} 0 {t0 + per/2 + gap/2} {tedge} {tedge} {on_time} {per})
Vs3 s3 0 PULSE({vdd} 0 {t0 + 3*per/4 + gap/2} {tedge} {tedge} {on_time} {per})
Rs0 s0 u0 500
Rs1 s1 u1 500
Rs2 s2 u2 500
Rs3 s3 u3 500
XMd0 p0 u0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMd1 p1 u1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMd2 p2 u2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMd3 p3 u3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMu0 p0 u0 vdiv vdiv sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMu1 p1 u1 vdiv vdiv sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMu2 p2 u2 vdiv vdiv sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMu3 p3 u3 vdiv vdiv sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* about 50 um from the divider
cw_p0 p0 0 10f
cw_p1 p1 0 10f
cw_p2 p2 0 10f
cw_p3 p3 0 10f

Vdrv vdrv 0 {vdd}
xdut p0 p1 p2 p3 g0 g1 g2 g3 vdrv 0 cs_clkdrv

* switch bank, COM and B nodes near 0 V
xsw g0 g1 g2 g3 com b0 b1 b2 b3 0 cs_swbank
Rcom com 0 50
Rb0 b0 0 50
Rb1 b1 0 50
Rb2 b2 0 50
Rb3 b3 0 50
* about 100 um from the driver to the bank
cw_g0 g0 0 20f
cw_g1 g1 0 20f
cw_g2 g2 0 20f
cw_g3 g3 0 20f

.tran 1p {tstop}

.control
save v(p0) v(p1) v(p2) v(p3) v(g0) v(g1) v(g2) v(g3) v(vdrv) i(vdrv)
save v(xdut.s1_0) v(xdut.s2_0) v(xdut.s3_0) v(xdut.s1_1) v(xdut.s2_1) v(xdut.s3_1)
save v(xdut.s1_2) v(xdut.s2_2) v(xdut.s3_2) v(xdut.s1_3) v(xdut.s2_3) v(xdut.s3_3)

* every P low, as with EN low upstream
op
let gmax = abs(v(g0))
foreach k 1 2 3
  if abs(v(g$k)) > gmax
    let gmax = abs(v(g$k))
  end
end
let idle_g_mv = gmax*1000
echo idle_g_mv = $&idle_g_mv

* The stand-in's own rise and fall delays move the gap at P with the corner.
* The first run measures that error at trim 0 and the later runs take it out.
set trim = 0
foreach g 0 65 50 80
  if $g = 0
    alterparam gap_ps = 65
  else
    alterparam gap_ps = $g
  end
  alterparam trim_ps = $trim
  reset
  run
  let vs = v(vdrv)[0]
  let vh = vs/2
  let vlo = 0.1*vs
  let vhi = 0.9*vs
  let von = 0.15

  * A failed measurement leaves its slot at 1e30, so every figure built
  * from it is far out of range rather than stale.
  let unset = 1e30
  let tref = unset
  let tnext = unset

  * measured period starts at the third P0 rise
  meas tran tref when v(p0)=$&vh rise=3 > /dev/null
  meas tran tnext when v(p0)=$&vh rise=4 > /dev/null
  let per = tnext - tref
  let tfrom = tref - per/8

  let tpr = vector(4)*0 + unset
  let tpf = vector(4)*0 + unset
  let tgr = vector(4)*0 + unset
  let tgf = vector(4)*0 + unset
  let ton = vector(4)*0 + unset
  let toff = vector(4)*0 + unset
  let trise = vector(4)*0 + unset
  let tfall = vector(4)*0 + unset
  let tpedge = vector(4)*0 + unset
  foreach k 0 1 2 3
    meas tran pr$k when v(p$k)=$&vh rise=1 td=$&tfrom > /dev/null
    let tx = pr$k
    meas tran pf$k when v(p$k)=$&vh fall=1 td=$&tx > /dev/null
    let tpr[$k] = pr$k
    let tpf[$k] = pf$k

    * The calibration run only needs the P crossings at VDD/2. Its uncorrected pulse can be
    * too short at ss for P to reach 90 % or G to reach VDD/2, and a failed measurement would
    * void the run.
    if $g > 0
      meas tran ptr$k trig v(p$k) val=$&vlo rise=1 td=$&tfrom targ v(p$k) val=$&vhi rise=1 td=$&tfrom > /dev/null
      meas tran ptf$k trig v(p$k) val=$&vhi fall=1 td=$&tfrom targ v(p$k) val=$&vlo fall=1 td=$&tfrom > /dev/null
      let tpedge[$k] = ptr$k
      if ptf$k > ptr$k
        let tpedge[$k] = ptf$k
      end
      meas tran gr$k when v(g$k)=$&vh rise=1 td=$&tx > /dev/null
      meas tran gon$k when v(g$k)=$&von rise=1 td=$&tx > /dev/null
      meas tran gtr$k trig v(g$k) val=$&vlo rise=1 td=$&tx targ v(g$k) val=$&vhi rise=1 td=$&tx > /dev/null
      let tx = pf$k
      meas tran gf$k when v(g$k)=$&vh fall=1 td=$&tx > /dev/null
      meas tran goff$k when v(g$k)=$&von fall=1 td=$&tx > /dev/null
      meas tran gtf$k trig v(g$k) val=$&vhi fall=1 td=$&tx targ v(g$k) val=$&vlo fall=1 td=$&tx > /dev/null
      let tgr[$k] = gr$k
      let tgf[$k] = gf$k
      let ton[$k] = gon$k
      let toff[$k] = goff$k
      let trise[$k] = gtr$k
      let tfall[$k] = gtf$k
    end
  end

  * the G3 to G0 step ends in the next period
  let pr0next = unset
  let gon0next = unset
  let tx = tpf[3]
  meas tran pr0next when v(p0)=$&vh rise=1 td=$&tx > /dev/null
  let tx = pr0next
  if $g > 0
    meas tran gon0next when v(g0)=$&von rise=1 td=$&tx > /dev/null
  end

  let dead = vector(4)
  let pgap = vector(4)
  foreach k 0 1 2
    let dead[$k] = ton[$k + 1] - toff[$k]
    let pgap[$k] = tpr[$k + 1] - tpf[$k]
  end
  let dead[3] = gon0next - toff[3]
  let pgap[3] = pr0next - tpf[3]

  if $g = 0
    let trim_ps = mean(pgap)*1e12 - 65
    set trim = "$&trim_ps"
  end

  if $g = 65
    let width = tgf - tgr
    let added = width - (tpf - tpr)
    let rdelay = tgr - tpr
    let fdelay = tgf - tpf
    let skew = vecmax(rdelay) - vecmin(rdelay)
    if vecmax(fdelay) - vecmin(fdelay) > skew
      let skew = vecmax(fdelay) - vecmin(fdelay)
    end
    let iavg = unset
    meas tran iavg avg i(vdrv) from=$&tref to=$&tnext > /dev/null
    let p_drv_mw = -iavg*vs*1e3
    let dead_min_ps = vecmin(dead)*1e12
    let dead_max_ps = vecmax(dead)*1e12
    let rise_ps = vecmax(trise)*1e12
    let fall_ps = vecmax(tfall)*1e12
    let width_spread_ps = (vecmax(added) - vecmin(added))*1e12
    let g_width_spread_ps = (vecmax(width) - vecmin(width))*1e12
    let skew_spread_ps = skew*1e12
    let width_ps = mean(width)*1e12
    let delay_rise_ps = mean(rdelay)*1e12
    let delay_fall_ps = mean(fdelay)*1e12
    let p_gap_min_ps = vecmin(pgap)*1e12
    let p_gap_max_ps = vecmax(pgap)*1e12
    let p_edge_ps = vecmax(tpedge)*1e12

    * How close each inner node comes to its rail before the pulse's end reaches it.
    * S1 and S3 head for VSS while P is high, S2 and G for VDD. The window ends where
    * the node crosses VDD/2 on its way back. A node that overshoots its rail reads 0.
    let settle = 0
    foreach k 0 1 2 3
      let tx = tpr[$k]
      let ty = tpf[$k]
      foreach node s1_$k s3_$k
        let tback = unset
        let vext = unset
        meas tran tback when v(xdut.$node)=$&vh rise=1 td=$&ty > /dev/null
        meas tran vext min v(xdut.$node) from=$&tx to=$&tback > /dev/null
        if vext > settle
          let settle = vext
        end
      end
      foreach node s2_$k
        let tback = unset
        let vext = unset
        meas tran tback when v(xdut.$node)=$&vh fall=1 td=$&ty > /dev/null
        meas tran vext max v(xdut.$node) from=$&tx to=$&tback > /dev/null
        if vs - vext > settle
          let settle = vs - vext
        end
      end
      let tback = unset
      let vext = unset
      meas tran tback when v(g$k)=$&vh fall=1 td=$&ty > /dev/null
      meas tran vext max v(g$k) from=$&tx to=$&tback > /dev/null
      if vs - vext > settle
        let settle = vs - vext
      end
    end
    let settle_mv = settle*1e3
    let settle_pct = settle/vs*100
    echo p_drv_mw = $&p_drv_mw
    echo dead_min_ps = $&dead_min_ps
    echo dead_max_ps = $&dead_max_ps
    echo rise_ps = $&rise_ps
    echo fall_ps = $&fall_ps
    echo width_spread_ps = $&width_spread_ps
    echo skew_spread_ps = $&skew_spread_ps
    echo g_width_spread_ps = $&g_width_spread_ps
    echo width_ps = $&width_ps
    echo delay_rise_ps = $&delay_rise_ps
    echo delay_fall_ps = $&delay_fall_ps
    echo p_gap_min_ps = $&p_gap_min_ps
    echo p_gap_max_ps = $&p_gap_max_ps
    echo p_edge_ps = $&p_edge_ps
    echo settle_mv = $&settle_mv
    echo settle_pct = $&settle_pct
  end

  if $g > 0
    if $g <> 65
      let p_gap_ps = mean(pgap)*1e12
      let dead_gap_min_ps = vecmin(dead)*1e12
      let dead_gap_max_ps = vecmax(dead)*1e12
      echo p_gap_ps_at$g = $&p_gap_ps
      echo dead_min_ps_at$g = $&dead_gap_min_ps
      echo dead_max_ps_at$g = $&dead_gap_max_ps
    end
  end
end
.endc

.end
