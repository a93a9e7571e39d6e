centroid systematic error at 10 uA

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vs s 0 0

* device under test
xdut da db dc dd g s vss centroid

* A diode-connected at 10 uA
vga g da 0
vma da_feed da 0
iref vdd da_feed 10u

* B, C and D held at the drain voltage of A
eb db_force 0 da 0 1
vmb db_force db 0
ec dc_force 0 da 0 1
vmc dc_force dc 0
ed dd_force 0 da 0 1
vmd dd_force dd 0

.options reltol=1e-6 abstol=1e-15

.control
op
let error_b = abs(i(vmb) / i(vma) - 1) * 100
let error_c = abs(i(vmc) / i(vma) - 1) * 100
let error_d = abs(i(vmd) / i(vma) - 1) * 100

* largest of the three
let error_pct = error_b
if error_c > error_pct
  let error_pct = error_c
end
if error_d > error_pct
  let error_pct = error_d
end
print error_pct
.endc

.end
