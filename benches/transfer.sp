bdrc transfer over 7 uA to 11 uA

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

.options reltol=1e-6

.control
dc iin 2u 20u 0.05u

* ratio error at each point
* the sweep vector of a current source is named i-sweep, which let reaches only in double quotes
let iin_a = "i-sweep"
let ratio_error = abs(i(vout) / iin_a - 1)

* the sweep for the datasheet's plot, Iin and Iout in amperes, into the run's own folder
let iout_a = i(vout)
wrdata transfer.txt iout_a

* meas prints its result as name = value, which the sign-off would judge as a figure, so each meas writes to /dev/null

* window ends
* meas max over a range that the sweep misses gives zero, while a find outside the sweep fails, so both ends are
* found first
meas dc error_at_low find ratio_error at=7u > /dev/null
meas dc error_at_high find ratio_error at=11u > /dev/null

* worst in the window
* meas max reads only the points between from and to, and the sweep's points stray from their nominal values by
* parts in 1e15, so the range is widened by 1 fA on each side
meas dc error_max max ratio_error from=6.999999999u to=11.000000001u > /dev/null

* the figure takes in both ends, so that a failed find leaves it undefined and unprinted
let transfer_error_pct = 100 * (error_max + 0 * error_at_low + 0 * error_at_high)
print transfer_error_pct
.endc
.end
