bdrc supply current in power-down

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 0
vbias vbias_supply 0 {vdd}

* stimulus
iin iin 0 0
ibias vbias_supply ibias 0
vout iout 0 0.6

* device under test
xdut vdd vss iin iout ibias en bdrc

* the extracted netlist's floating wells need more Newton steps than the default, without which ngspice
* falls back to a transient operating point that leaves microamperes of charging current in VDD
.options itl1=2000

.control
op
let ipd_na = -i(vdd) * 1e9
print ipd_na
.endc
.end
