* cadmus-split RANGE step: the band-switch bias nodes after RANGE changes, clock path off

.include spice/cadmus_split.spice
.include benches/freqplan.inc

* the run starts settled in band and steps RANGE to the other band at t_step
.param v_from={high > 0.5 ? vdd : 0} v_to={high > 0.5 ? 0 : vdd}
.param t_step=1u t_stop=201u

VDD vdd 0 {vdd}
VEN en 0 0
VRANGE range 0 pwl(0 {v_from} {t_step} {v_from} {t_step + 1n} {v_to})

RANT ant 0 50
RTX tx 0 50
RRX rx 0 50
RCLKP clkp 0 50
RCLKN clkn 0 50

xdut ant tx rx clkp clkn range en eno vdd 0 cadmus_split
CENO eno 0 50f
.include benches/qnet_bias.ic

.csparam t_step={t_step}

.tran 20n {t_stop} 0 20n uic

.control
run
echo "t_step $&t_step" > range_step.plan
linearize
set wr_singlescale
set wr_vecnames
wrdata range_step.dat all
.endc
.end
