operating point that only source stepping reaches

* the current of z saturates far from its root, so plain Newton iteration from zero runs away
vc c 0 1
bz z 0 i = 1u*tanh((v(z) - v(c)*v(c))/0.1)
rz z 0 1g

* y has three steps of current, and under gmin the path of y climbs past the first and folds at the second, while
* scaling the sources keeps y on the first from zero
ix 0 x 1n
rx x 0 1g
iy 0 y 3u
gc y 0 x 0 4u
ry y 0 1g
by y 0 i = v(c)*(2u*tanh(v(y)/0.1) - 1u*tanh((v(y) - 0.5)/0.1) + 1u*tanh((v(y) - 1)/0.1))

* tighter than the default, and still too loose for gmin stepping to cross the second step
.options reltol=1e-5

.control
op
print v(x) v(y) v(z)
.endc
.end
