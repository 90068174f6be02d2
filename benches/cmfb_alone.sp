cmfb_alone: the common-mode feedback on its own, sense offset and sense transconductance
* Both sense inputs at one level swept about vcm2 (0.400 V); ctl loaded by its own diode copies only.
* The sense sides balance where v(dd) = v(dv) (equal diodes carry equal currents); the offset is that level
* less vcm. ctl_gain is the change of ctl per volt of sense common mode at balance.
* Figures: offset_mv; ctl_gain.
.options method=gear reltol=1e-4 klu

vdd vdd 0 {vdd}
* the bias block's 1 uA into ib, with a source's output resistance
iib vdd ib 1u
rib vdd ib 50meg
vvcm vcm 0 0.400
vsense sense 0 0.400

xdut vdd 0 sense sense vcm ctl ib cmfb

.control
dc vsense 0.36 0.44 0.1m
let diff = v(xdut.dd) - v(xdut.dv)
meas dc vbal when diff = 0
let offset = 1e3*(vbal - 0.400)
echo "offset_mv = $&offset"
let dctl = deriv(v(ctl))
meas dc slope find dctl at=vbal
echo "ctl_gain = $&slope"
.endc
.end
