bdrc enable settling

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 100n 0 101n {vdd})
vbias vbias_supply 0 {vdd}

* stimulus
iin iin 0 10u
ibias vbias_supply ibias 1u

* load
vsense iout load 0
cload load vss 200f
rload load vss 60k

* device under test
xdut vdd vss iin iout ibias en bdrc

* gear integration, because the trapezoidal rule rings in the load capacitor's current that vsense carries
.options method=gear

.control
* steps of at most 0.1 ns, a tenth of the EN edge, because meas interpolates linearly between points
tran 0.1n 3u 0 0.1n

* meas prints its result as name = value, which the sign-off would judge as a figure, so each meas writes to /dev/null
let vdd_half = v(vdd) / 2
meas tran enable_at when v(en)=vdd_half rise=1 > /dev/null

* the final Iout is read at 3 us, not at the last point, so that a transient that stops early gives none
let iout_a = i(vsense)
meas tran final_a find iout_a at=3u > /dev/null

* last crossing of the 1% band
let deviation = abs(iout_a - final_a) / abs(final_a)
meas tran settle_at when deviation=0.01 cross=last td=enable_at > /dev/null
let settle_ns = (settle_at - enable_at) * 1e9

* the transient for the datasheet's plot, time and Iout, into the run's own folder
wrdata enable.txt iout_a

* IIN well forward bias
let iin_well_max_v = vecmax(v(vdd) - v(iin))

* a run whose Iout still moves by more than 5% of the band over its last fifth has no final value, so it prints no
* figure and one line that says why
meas tran tail_high max iout_a from=2.4u to=3u > /dev/null
meas tran tail_low min iout_a from=2.4u to=3u > /dev/null
let drift_pct = 100 * (tail_high - tail_low) / (0.01 * abs(final_a))
if drift_pct > 5
  echo enable refused: Iout moves by $&drift_pct% of its band over the last fifth of the run against at most 5% and has not settled
else
  print settle_ns iin_well_max_v
end
.endc
.end
