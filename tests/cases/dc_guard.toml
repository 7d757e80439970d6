# ----------------------------------------------------------------------
# dc_guard.toml: operating points on and past the guard's bounds
# ----------------------------------------------------------------------
# Each case runs one deck of this folder with its .param values replaced.
# nets replaces the deck's guard_nets list; "none" deletes the line.
# Bounds at vdd = 3.3 V: nets from -0.3 V to 3.6 V, 5 mA either sense.

# ----------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------
[[case]]
name   = "normal"
deck   = "dc_guard_op.sp"
params = { vp = 1.0, vn = 0.9, iload = 1e-3 }
expect = "pass"

[[case]]
name   = "top_inside"
deck   = "dc_guard_op.sp"
params = { vp = 3.59 }
expect = "pass"

[[case]]
name   = "top_outside"
deck   = "dc_guard_op.sp"
params = { vp = 3.61 }
expect = "fail"

[[case]]
name   = "bottom_inside"
deck   = "dc_guard_op.sp"
params = { vn = -0.29 }
expect = "pass"

[[case]]
name   = "bottom_outside"
deck   = "dc_guard_op.sp"
params = { vn = -0.31 }
expect = "fail"

# the failing net first in the list, then last
[[case]]
name   = "first_net_outside"
deck   = "dc_guard_op.sp"
params = { vp = 3.61 }
nets   = "outp outn"
expect = "fail"

[[case]]
name   = "last_net_outside"
deck   = "dc_guard_op.sp"
params = { vp = 3.61 }
nets   = "outn outp"
expect = "fail"

# the branch of design review R17: outp at 226 V
[[case]]
name   = "lifted_far"
deck   = "dc_guard_op.sp"
params = { vp = 226.0 }
expect = "fail"

[[case]]
name   = "supply_inside"
deck   = "dc_guard_op.sp"
params = { iload = 4.9e-3 }
expect = "pass"

[[case]]
name   = "supply_outside"
deck   = "dc_guard_op.sp"
params = { iload = 5.1e-3 }
expect = "fail"

[[case]]
name   = "supply_reversed_inside"
deck   = "dc_guard_op.sp"
params = { iload = -4.9e-3 }
expect = "pass"

[[case]]
name   = "supply_reversed_outside"
deck   = "dc_guard_op.sp"
params = { iload = -5.1e-3 }
expect = "fail"

# ----------------------------------------------------------------------
# Inputs the guard can't judge
# ----------------------------------------------------------------------
[[case]]
name   = "net_missing"
deck   = "dc_guard_op.sp"
nets   = "outp o9n"
expect = "fail"

[[case]]
name   = "no_net_list"
deck   = "dc_guard_op.sp"
nets   = "none"
expect = "fail"

# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------
[[case]]
name   = "sweep_inside"
deck   = "dc_guard_sweep.sp"
params = { vstart = -0.29, vstop = 3.59 }
expect = "pass"

[[case]]
name   = "sweep_first_point_outside"
deck   = "dc_guard_sweep.sp"
params = { vstart = 3.61, vstop = 1.0 }
expect = "fail"

[[case]]
name   = "sweep_last_point_outside"
deck   = "dc_guard_sweep.sp"
params = { vstart = 1.0, vstop = 3.61 }
expect = "fail"

[[case]]
name   = "sweep_last_point_below"
deck   = "dc_guard_sweep.sp"
params = { vstart = 1.0, vstop = -0.31 }
expect = "fail"
