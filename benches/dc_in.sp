bdrc input drop at 10 uA

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vbias vbias_supply 0 {vdd}

* stimulus
iin iin 0 10u
ibias vbias_supply ibias 1u
vout iout 0 0.6

* device under test
xdut vdd vss iin iout ibias en bdrc

.control
op
let drop_v = v(vdd) - v(iin)
print drop_v
.endc
.end
