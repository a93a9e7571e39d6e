bdrc input drop at 10 uA

* the sign-off's own value of ibias, given after the deck, replaces this one
.param ibias=1u

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vbias vbias_supply 0 {vdd}

* stimulus
iin iin 0 10u
ibias vbias_supply ibias {ibias}
vout iout 0 0.6

* device under test
xdut vdd vss iin iout ibias en bdrc

.control
op
let drop_v = v(vdd) - v(iin)
print drop_v
.endc
.end
