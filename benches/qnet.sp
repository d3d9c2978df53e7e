* cs_qnet testbench: branch shares, port match and the converted mode, each sequence on its own load

.include benches/freqplan.inc
.param range_v={high > 0.5 ? vdd : 0}

* Loads seen through the 25 % switches. One switch passes |c1|^2 = 1/(2 pi^2) of its path's power
* at f0, and four of them make a sequence, so COM appears at every port as R_COM pi^2 / 2. The
* other sideband that shares COM's current sits in series with it: f0 + 2 fM (reverse pattern)
* for the TX-made forward sequence, and the image f0 - 40 MHz (reverse sequence) for the
* ANT-made reverse sequence. Both are the network's own reverse-sequence impedance there.
* the COM level that the cs_qnet sheet is designed for (its r_com)
.param r_com=40
.param r_seq={r_com*3.141592653589793**2/2}

* sweep: 45 MHz below the lower band edge to the upper edge; the image sweep is 40 MHz lower and
* the upper-sideband sweep sits at 3 f - 40 MHz, point for point
.param f_a={fedge_lo - 45e6} f_b={fedge_hi}
.csparam f0_hz={f0} f_a={f_a} f_b={f_b} f_img_a={f_a - 40e6} f_img_b={f_b - 40e6}
.csparam f_up_a={3*f_a - 40e6} f_up_b={3*f_b - 40e6} f_up0={3*f0 - 40e6}
.csparam r_seq={r_seq} f_lo={fedge_lo} f_hi={fedge_hi}

VDD vdd 0 {vdd}
VRANGE range 0 {range_v}

* each port: a source behind the forward load (R, L and C set in the control block) and a
* current source for the open-circuit impedances
VS0 s0 0 dc 0 ac 0
RP0 s0 n0 1e12
LP0 n0 k0 1e-15
CP0 k0 b0 1
IP0 0 b0 dc 0 ac 0
VS1 s1 0 dc 0 ac 0
RP1 s1 n1 1e12
LP1 n1 k1 1e-15
CP1 k1 b1 1
IP1 0 b1 dc 0 ac 0
VS2 s2 0 dc 0 ac 0
RP2 s2 n2 1e12
LP2 n2 k2 1e-15
CP2 k2 b2 1
IP2 0 b2 dc 0 ac 0
VS3 s3 0 dc 0 ac 0
RP3 s3 n3 1e12
LP3 n3 k3 1e-15
CP3 k3 b3 1
IP3 0 b3 dc 0 ac 0
RANT ant 0 50

* switch-node wire estimates, as in the top cell
cw_b0 b0 0 16f
cw_b1 b1 0 16f
cw_b2 b2 0 16f
cw_b3 b3 0 16f

xq b0 b1 b2 b3 ant range vdd 0 cs_qnet

.control
set npts = 51

* open-circuit sequence impedances: forward currents, then reverse currents
alter ip0 acmag = 1
alter ip1 acmag = 1
alter ip2 acmag = 1
alter ip3 acmag = 1
alter ip0 acphase = 0
alter ip1 acphase = 90
alter ip2 acphase = 180
alter ip3 acphase = 270
ac lin $npts $&f_a $&f_b
let zff = (v(b0) - j(v(b1)) - v(b2) + j(v(b3)))/4
let zrf = (v(b0) + j(v(b1)) - v(b2) - j(v(b3)))/4
let fsweep = real(frequency)
set fwdplot = $curplot

alter ip1 acphase = -90
alter ip3 acphase = 90
ac lin $npts $&f_a $&f_b
let zrr = (v(b0) + j(v(b1)) - v(b2) - j(v(b3)))/4
let zfr = (v(b0) - j(v(b1)) - v(b2) + j(v(b3)))/4
set revplot = $curplot

ac lin $npts $&f_img_a $&f_img_b
let zimg = (v(b0) + j(v(b1)) - v(b2) - j(v(b3)))/4
set imgplot = $curplot

ac lin $npts $&f_up_a $&f_up_b
let zup = (v(b0) + j(v(b1)) - v(b2) - j(v(b3)))/4

* converted mode: forward wave in, reverse wave out, each port pair on its own load
let lf = $&r_seq + zup
let lr = $&r_seq + {$imgplot}.zimg
let zff = {$fwdplot}.zff
let zrf = {$fwdplot}.zrf
let zrr = {$revplot}.zrr
let zfr = {$revplot}.zfr
let conv = mag(2*zrf*sqrt(real(lf)*real(lr))/((zff + lf)*(zrr + lr) - zfr*zrf))
let fs = {$fwdplot}.fsweep
let in_band = fs ge $&f_lo
let at_image = fs le ($&f_hi - 40e6)
let mode_rl_db = -20*log10(vecmax(conv*in_band))
let mode_rl_img_db = -20*log10(vecmax(conv*at_image))
echo "mode_rl_db = $&mode_rl_db"
echo "mode_rl_img_db = $&mode_rl_img_db"

* forward load at f0: R_COM pi^2 / 2 in series with the upper sideband at f0 + 2 fM
ac lin 1 $&f_up0 $&f_up0
let zup0 = (v(b0) + j(v(b1)) - v(b2) - j(v(b3)))/4
let rload = $&r_seq + real(zup0)
let xload = imag(zup0)
let w0 = 2*pi*$&f0_hz
let zup0_re = real(zup0)
let zup0_im = imag(zup0)
echo "z_up_re_ohm = $&zup0_re"
echo "z_up_im_ohm = $&zup0_im"
if xload > 0
  let lval = xload/w0
  let cval = 1
else
  let lval = 1e-15
  let cval = -1/(w0*xload)
end
set rl = "$&rload"
set ll = "$&lval"
set cl = "$&cval"
alter ip0 acmag = 0
alter ip1 acmag = 0
alter ip2 acmag = 0
alter ip3 acmag = 0
alter rp0 = $rl
alter rp1 = $rl
alter rp2 = $rl
alter rp3 = $rl
alter lp0 = $ll
alter lp1 = $ll
alter lp2 = $ll
alter lp3 = $ll
alter cp0 = $cl
alter cp1 = $cl
alter cp2 = $cl
alter cp3 = $cl

* each source alone, the other ports on the forward load: its share of ANT
alter vs0 acmag = 1
ac lin 1 $&f0_hz $&f0_hz
set p0 = $curplot
alter vs0 acmag = 0
alter vs1 acmag = 1
ac lin 1 $&f0_hz $&f0_hz
set p1 = $curplot
alter vs1 acmag = 0
alter vs2 acmag = 1
ac lin 1 $&f0_hz $&f0_hz
set p2 = $curplot
alter vs2 acmag = 0
alter vs3 acmag = 1
ac lin 1 $&f0_hz $&f0_hz

* the forward sequence drives port k at +90 k degrees
let t0 = {$p0}.v(ant)
let t1 = j({$p1}.v(ant))
let t2 = -{$p2}.v(ant)
let t3 = -j(v(ant))
let e1 = abs(180/pi*cph(t1/t0))
let e2 = abs(180/pi*cph(t2/t0))
let e3 = abs(180/pi*cph(t3/t0))
let phase_err_deg = e1
if e2 > phase_err_deg
  let phase_err_deg = e2
end
if e3 > phase_err_deg
  let phase_err_deg = e3
end
let m0 = mag(t0)
let m1 = mag(t1)
let m2 = mag(t2)
let m3 = mag(t3)
let mmax = m0
let mmin = m0
if m1 > mmax
  let mmax = m1
end
if m2 > mmax
  let mmax = m2
end
if m3 > mmax
  let mmax = m3
end
if m1 < mmin
  let mmin = m1
end
if m2 < mmin
  let mmin = m2
end
if m3 < mmin
  let mmin = m3
end
let loss_spread_db = 20*log10(mmax/mmin)
echo "phase_err_deg = $&phase_err_deg"
echo "loss_spread_db = $&loss_spread_db"

* all four in the forward sequence: port admittances and the power that reaches ANT
alter vs0 acmag = 1
alter vs1 acmag = 1
alter vs2 acmag = 1
alter vs3 acmag = 1
alter vs1 acphase = 90
alter vs2 acphase = 180
alter vs3 acphase = 270
ac lin 1 $&f0_hz $&f0_hz
let i0 = (v(s0) - v(n0))/$rl
let i1 = (v(s1) - v(n1))/$rl
let i2 = (v(s2) - v(n2))/$rl
let i3 = (v(s3) - v(n3))/$rl
let y0 = i0/v(b0)
let y1 = i1/v(b1)
let y2 = i2/v(b2)
let y3 = i3/v(b3)
let ym = (y0 + y1 + y2 + y3)/4
let dmax = mag(y0 - ym)
if mag(y1 - ym) > dmax
  let dmax = mag(y1 - ym)
end
if mag(y2 - ym) > dmax
  let dmax = mag(y2 - ym)
end
if mag(y3 - ym) > dmax
  let dmax = mag(y3 - ym)
end
let port_spread_pct = 100*dmax/mag(ym)
let p_in = real(v(b0)*conj(i0) + v(b1)*conj(i1) + v(b2)*conj(i2) + v(b3)*conj(i3))/2
let p_ant = mag(v(ant))^2/100
let loss_mean_db = 10*log10(p_in/p_ant)
let z_port_re = real(1/ym)
let z_port_im = imag(1/ym)
echo "port_spread_pct = $&port_spread_pct"
echo "loss_mean_db = $&loss_mean_db"
echo "z_port_re_ohm = $&z_port_re"
echo "z_port_im_ohm = $&z_port_im"
echo "r_load_ohm = $rl"
.endc
.end
