* cs_qnet band switch per um at the sheet's bias levels, and the high_po resistor per um of length

* band and fpos are not used: the constants hold for both bands
.param wsw=100 unused_band={band} unused_fpos={fpos}

* terminal levels as fractions of VDD, the bias lines of the cs_qnet sheet (on and off)
.param bias_on=0.2 bias_off=0.5

VG g 0 0
VX x 0 dc {bias_off*vdd} ac 1
VY y 0 dc {bias_off*vdd}
XM x g y 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wsw} nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* two lengths give the resistance per um and the two heads
VR1 r1 0 1
XR1 r1 0 0 sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
VR2 r2 0 1
XR2 r2 0 0 sky130_fd_pr__res_high_po W=0.35 L=5 mult=1 m=1
.csparam w_um={wsw} v_gate={vdd} v_on={bias_on*vdd}

.control
* off: gate at 0 V, one terminal driven at 910 MHz and the other held
ac lin 1 910e6 910e6
let coff_um = imag(-i(vx))/(2*pi*910e6)/$&w_um
echo "coff_per_um_f = $&coff_um"

* on: both terminals driven together give the capacitance to ground of each
alter vg dc = $&v_gate
alter vx dc = $&v_on
alter vy dc = $&v_on
alter vy acmag = 1
ac lin 1 440e6 440e6
let con_um = imag(-i(vx) - i(vy))/(2*pi*440e6)/(2*$&w_um)
echo "con_per_um_f = $&con_um"

* on, one terminal driven
alter vy acmag = 0
ac lin 1 440e6 440e6
let ron_um = real(1/(-i(vx)))*$&w_um
echo "ron_ohm_um = $&ron_um"

op
let r20 = -1/i(vr1)
let r5 = -1/i(vr2)
let rpoly_um = (r20 - r5)/15
let rpoly_end = r5 - 5*rpoly_um
echo "rpoly_ohm_um = $&rpoly_um"
echo "rpoly_end_ohm = $&rpoly_end"
.endc
.end
