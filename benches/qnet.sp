* cs_qnet testbench: branch phases, losses and port admittances, and the return loss of the converted mode

* band and fpos each get a plain param before use
.param high={band}
.param position={fpos}
.param f0={high > 0.5 ? 910e6 + 50e6*position : 440e6 + 40e6*position}
.param fedge={high > 0.5 ? 960e6 : 480e6}
.param range_v={high > 0.5 ? vdd : 0}
* branch termination: the design level of 273 ohm at 910 MHz, scaling with f0 because the inductors are fixed
.param rterm={273*f0/910e6}
.csparam f0_hz={f0} f_low={f0 - 45e6} f_top={fedge} r_term={rterm}

VDD vdd 0 {vdd}
VRANGE range 0 {range_v}

* four branch ports, each a source behind the branch termination
VB0 s0 0 dc 0 ac 0
RB0 s0 b0 {rterm}
VB1 s1 0 dc 0 ac 0
RB1 s1 b1 {rterm}
VB2 s2 0 dc 0 ac 0
RB2 s2 b2 {rterm}
VB3 s3 0 dc 0 ac 0
RB3 s3 b3 {rterm}
RANT ant 0 50

* switch-node wire estimates, as in the top cell
cw_b0 b0 0 16f
cw_b1 b1 0 16f
cw_b2 b2 0 16f
cw_b3 b3 0 16f

xq b0 b1 b2 b3 ant range vdd 0 cs_qnet

.control
set rt = "$&r_term"
let phase = vector(4)
let gain = vector(4)
let yre = vector(4)
let yim = vector(4)

* one port driven at a time
let k = 0
repeat 4
  alter vb0 acmag = 0
  alter vb1 acmag = 0
  alter vb2 acmag = 0
  alter vb3 acmag = 0
  if k = 0
    alter vb0 acmag = 1
  end
  if k = 1
    alter vb1 acmag = 1
  end
  if k = 2
    alter vb2 acmag = 1
  end
  if k = 3
    alter vb3 acmag = 1
  end
  ac lin 1 $&f0_hz $&f0_hz
  if k = 0
    let vb = v(b0)
    let vs = v(s0)
  end
  if k = 1
    let vb = v(b1)
    let vs = v(s1)
  end
  if k = 2
    let vb = v(b2)
    let vs = v(s2)
  end
  if k = 3
    let vb = v(b3)
    let vs = v(s3)
  end
  * transducer gain from the driven port's available power into the 50 ohm antenna
  let gain[k] = db(v(ant)) + 10*log10(4*$rt/50)
  let phase[k] = cph(v(ant))*180/3.141592654
  let yport = ((vs - vb)/$rt)/vb
  let yre[k] = real(yport)
  let yim[k] = imag(yport)
  let k = k + 1
end

* phase error against a 90 degree lag per branch, wrapped to +-180
let perr = vector(4)
let k = 1
repeat 3
  let d = phase[k] - phase[0] + 90*k
  let d = d - 360*floor((d + 180)/360)
  let perr[k] = abs(d)
  let k = k + 1
end
let phase_err_deg = vecmax(perr)
let loss_spread_db = vecmax(gain) - vecmin(gain)
* a lossless four-way star gives a quarter of one port's power to ANT
let loss_mean_db = -mean(gain) - 6.0206
let ymag = sqrt(yre^2 + yim^2)
let ymean = mean(ymag)
let yspread = sqrt((yre - mean(yre))^2 + (yim - mean(yim))^2)
let port_spread_pct = 100*vecmax(yspread)/ymean
echo "phase_err_deg = $&phase_err_deg"
echo "loss_mean_db = $&loss_mean_db"
echo "loss_spread_db = $&loss_spread_db"
echo "port_spread_pct = $&port_spread_pct"

* converted mode: every port driven, port k leading by 90 k degrees as TX makes it
alter vb0 acmag = 1
alter vb0 acphase = 0
alter vb1 acmag = 1
alter vb1 acphase = 90
alter vb2 acmag = 1
alter vb2 acphase = 180
alter vb3 acmag = 1
alter vb3 acphase = 270
ac lin 31 $&f_low $&f_top
let g0 = mag((2*v(b0) - v(s0))/v(s0))
let g1 = mag((2*v(b1) - v(s1))/v(s1))
let g2 = mag((2*v(b2) - v(s2))/v(s2))
let g3 = mag((2*v(b3) - v(s3))/v(s3))
let worst = vecmax(g0)
if vecmax(g1) > worst
  let worst = vecmax(g1)
end
if vecmax(g2) > worst
  let worst = vecmax(g2)
end
if vecmax(g3) > worst
  let worst = vecmax(g3)
end
let mode_rl_db = -20*log10(worst)
echo "mode_rl_db = $&mode_rl_db"
.endc
.end
