* cs_div2 divider, 25 % phases and dead time
.include benches/freqplan.inc
.param tclk = {1/fclk}
.param tramp = 2n
.param ten_off = {54*tclk}
.param ten_on = {64*tclk}
.param tstop = {90*tclk}

* supplies ramped from zero, the driver load on its own supply
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vdrv vdrv 0 pwl(0 0 {tramp} {vdd})

* 0 dBm clock pair
vcp srcp 0 sin(0 0.632 {fclk})
vcn srcn 0 sin(0 -0.632 {fclk})
rsp srcp clkp 50
rsn srcn clkn 50

* enable, high with the ramp, then low for ten clock cycles
ven ens 0 pwl(0 0 {tramp} {vdd} {ten_off} {vdd} {ten_off + 100p} 0 {ten_on} 0 {ten_on + 100p} {vdd})
ren ens en 200

xdut clkp clkn en eno p0 p1 p2 p3 vdd 0 cs_div2
ceno eno 0 50f

* first inverter of each driver chain
xn0 g0 p0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0 g0 p0 vdrv vdrv sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn1 g1 p1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 g1 p1 vdrv vdrv sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn2 g2 p2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 g2 p2 vdrv vdrv sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn3 g3 p3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 g3 p3 vdrv vdrv sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* divider to driver, about 50 um of met2 each
cw_p0 p0 0 5f
cw_p1 p1 0 5f
cw_p2 p2 0 5f
cw_p3 p3 0 5f

* The .control block cannot read .param values, so the frequency plan
* and the enable times are read back from these sources.
vfm fmref 0 {fm}
rfm fmref 0 1e9
vfc fcref 0 {fclk}
rfc fcref 0 1e9
vtw twref 0 {ten_off}
rtw twref 0 1e9
vto toref 0 {ten_on}
rto toref 0 1e9

.save v(p0) v(p1) v(p2) v(p3) v(xdut.act) v(vdd) i(vdd) v(fmref) v(fcref) v(twref) v(toref)
.tran 1p {tstop} 0 10p uic

.control
run
let fm = v(fmref)[0]
let fclk = v(fcref)[0]
let tm = 1/fm
let ton = v(toref)[0]
let toff = v(twref)[0]
let hv = v(vdd)[length(v(vdd)) - 1]/2

* crossings of each phase at VDD/2, phase j stored from j*nmax
let nmax = 64
let rise = unitvec(4*nmax)*0 + 1
let fall = unitvec(4*nmax)*0 + 1
let nrise = unitvec(4)*0
let nfall = unitvec(4)*0
let j = 0
while j < 4
  let above = v(p$&j) gt hv
  let npts = length(above)
  let step = above[1,npts - 1] - above[0,npts - 2]
  let nrise[j] = min(floor(mean(step gt 0.5)*(npts - 1) + 0.5), nmax)
  let nfall[j] = min(floor(mean(step lt -0.5)*(npts - 1) + 0.5), nmax)
  let k = 1
  while k <= nrise[j]
    meas tran tc when v(p$&j)=hv rise=$&k
    let idx = j*nmax + k - 1
    let rise[idx] = tc
    let k = k + 1
  end
  let k = 1
  while k <= nfall[j]
    meas tran tc when v(p$&j)=hv fall=$&k
    let idx = j*nmax + k - 1
    let fall[idx] = tc
    let k = k + 1
  end
  let j = j + 1
end

* rising edges merged in time order
let nev = nrise[0] + nrise[1] + nrise[2] + nrise[3]
let evt = unitvec(nev + 1)*0 + 1
let evp = unitvec(nev + 1)*0 - 1
let ptr = unitvec(4)*0
let e = 0
while e < nev
  let best = 1
  let bj = -1
  let j = 0
  while j < 4
    if ptr[j] < nrise[j]
      let idx = j*nmax + ptr[j]
      if rise[idx] < best
        let best = rise[idx]
        let bj = j
      end
    end
    let j = j + 1
  end
  let evt[e] = best
  let evp[e] = bj
  let ptr[bj] = ptr[bj] + 1
  let e = e + 1
end

* first P0 rise that opens four fM periods of P0..P3 in order, each
* phase falling before the next one rises; once from the ramp, once from EN
let tfrom = 0
let tstart = -1
let trestart = -1
let pass = 0
while pass < 2
  let e = 0
  let tfound = -1
  while (e < nev - 16) & (tfound < 0)
    if (evp[e] = 0) & (evt[e] >= tfrom)
      let ok = 1
      let m = 0
      while (m < 16) & (ok = 1)
        let idx = e + m
        let jj = evp[idx]
        if jj <> m - 4*floor(m/4)
          let ok = 0
        end
        let trise = evt[idx]
        let tnext = evt[idx + 1]
        let tfl = 2
        let k = 0
        while k < nfall[jj]
          let kk = jj*nmax + k
          if (fall[kk] > trise) & (fall[kk] < tfl)
            let tfl = fall[kk]
          end
          let k = k + 1
        end
        if tfl > tnext
          let ok = 0
        end
        let m = m + 1
      end
      if ok = 1
        let tfound = evt[e]
      end
    end
    let e = e + 1
  end
  if pass = 0
    let tstart = tfound
    let tfrom = ton
  else
    let trestart = tfound
  end
  let pass = pass + 1
end

* widths, rise spacing and gaps over eight fM periods before EN falls
let tw1 = toff - 2/fclk
let tw0 = tw1 - 8*tm

* order over the 32 rises from the first P0 rise in the two fM periods
* before that window: each rise must be the next phase in P0..P3, its phase
* must fall before the next rise, and the same phase must rise again one fM
* period (within 5 %) later; a rise that breaks any of these, or is missing,
* counts one. A divider that follows the bench clock, or a hold that stops
* the phases while the clock runs, reads up to 32. The first rise is taken
* before the window so that phases which only start again after EN's
* restart cannot stand in for it.
let tord = tw0 - 2*tm
let e0 = -1
let e = 0
while (e < nev) & (e0 < 0)
  if (evp[e] = 0) & (evt[e] >= tord) & (evt[e] < tw0)
    let e0 = e
  end
  let e = e + 1
end
let order_miss = 32
if e0 >= 0
  let order_miss = 0
  let m = 0
  while m < 32
    let idx = e0 + m
    if idx + 4 >= nev
      let order_miss = order_miss + 1
    else
      let jj = evp[idx]
      let bad = 0
      if jj <> m - 4*floor(m/4)
        let bad = 1
      end
      let trise = evt[idx]
      let tfl = 2
      let k = 0
      while k < nfall[jj]
        let kk = jj*nmax + k
        if (fall[kk] > trise) & (fall[kk] < tfl)
          let tfl = fall[kk]
        end
        let k = k + 1
      end
      if tfl > evt[idx + 1]
        let bad = 1
      end
      let idn = idx + 4
      if (evp[idn] <> jj) | (abs(evt[idn] - trise - tm) > 0.05*tm)
        let bad = 1
      end
      let order_miss = order_miss + bad
    end
    let m = m + 1
  end
end
let wsum = unitvec(4)*0
let ssum = unitvec(4)*0
let wn = unitvec(4)*0
let gmin = 1
let gmax = -1
let j = 0
while j < 4
  let jn = j + 1 - 4*floor((j + 1)/4)
  let k = 0
  while k < nrise[j]
    let idx = j*nmax + k
    let tr = rise[idx]
    if (tr >= tw0) & (tr < tw1)
      let tfl = 2
      let trn = 2
      let kk = 0
      while kk < nfall[j]
        let ii = j*nmax + kk
        if (fall[ii] > tr) & (fall[ii] < tfl)
          let tfl = fall[ii]
        end
        let kk = kk + 1
      end
      let kk = 0
      while kk < nrise[jn]
        let ii = jn*nmax + kk
        if (rise[ii] > tr) & (rise[ii] < trn)
          let trn = rise[ii]
        end
        let kk = kk + 1
      end
      if (tfl < 1) & (trn < 1)
        let wsum[j] = wsum[j] + tfl - tr
        let ssum[j] = ssum[j] + trn - tr
        let wn[j] = wn[j] + 1
        let gap = trn - tfl
        if gap < gmin
          let gmin = gap
        end
        if gap > gmax
          let gmax = gap
        end
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
let wavg = wsum/(wn + 1e-30)
let savg = ssum/(wn + 1e-30)
let width_spread_pct = 100*(vecmax(wavg) - vecmin(wavg))/tm
let width_spread_ps = (vecmax(wavg) - vecmin(wavg))*1e12
let phase_err_pct = 100*vecmax(abs(savg - tm/4))/tm
let gap_min_ps = gmin*1e12
let gap_max_ps = gmax*1e12
let width_ps = mean(wavg)*1e12

* lowest level of the clock-activity hold's node while the clock runs, over
* the same span as the order count; the hold stops the Q converters once
* act falls through the runb NAND's threshold
meas tran actmin min v(xdut.act) from=$&tord to=$&tw1
let act_min_v = actmin

* supply power over the same whole periods
let pw = -v(vdd)*i(vdd)
meas tran pavg avg pw from=$&tw0 to=$&tw1
let p_div_mw = pavg*1e3

* supply current and phase levels with EN low
let ti0 = ton - 3/fclk
meas tran ioff avg i(vdd) from=$&ti0 to=$&ton
let i_off_ua = -ioff*1e6
let tp0 = toff + 1n
let poff = unitvec(4)*0
let j = 0
while j < 4
  meas tran pmx max v(p$&j) from=$&tp0 to=$&ton
  let poff[j] = pmx
  let j = j + 1
end
let p_off_v = vecmax(poff)

let start_cycles = tstart*fclk
let restart_cycles = (trestart - ton)*fclk
if tstart < 0
  let start_cycles = 999
end
if trestart < 0
  let restart_cycles = 999
end
if vecmin(wn) < 4
  let width_spread_pct = 999
  let width_spread_ps = 999
  let phase_err_pct = 999
  let gap_min_ps = -999
  let gap_max_ps = 999
  let width_ps = -999
end
let fclk_mhz = fclk/1e6

echo "fclk_mhz = $&fclk_mhz"
echo "p_div_mw = $&p_div_mw"
echo "gap_min_ps = $&gap_min_ps"
echo "gap_max_ps = $&gap_max_ps"
echo "width_spread_pct = $&width_spread_pct"
echo "width_spread_ps = $&width_spread_ps"
echo "phase_err_pct = $&phase_err_pct"
echo "width_ps = $&width_ps"
echo "start_cycles = $&start_cycles"
echo "restart_cycles = $&restart_cycles"
echo "order_miss = $&order_miss"
echo "act_min_v = $&act_min_v"
echo "i_off_ua = $&i_off_ua"
echo "p_off_v = $&p_off_v"
.endc
.end
