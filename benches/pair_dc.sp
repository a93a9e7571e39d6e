pair systematic error at 10 uA

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* device under test
xdut da db g vdd vdd vss pair

* A diode-connected at 10 uA
vga g da 0
vma da da_sink 0
iref da_sink 0 10u

* B held at the drain voltage of A
eb db_force 0 da 0 1
vmb db db_force 0

.options reltol=1e-6 abstol=1e-15

.control
op
let error_pct = abs(i(vmb) / i(vma) - 1) * 100
print error_pct
.endc

.end
