# ----------------------------------------------------------------------
# delay_recompute.toml: synthetic delay-bench runs with known crossings
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------
# Piecewise linear, times in ns and levels in V, sampled every step_ps
# of a case. Every corner lies on the 20 ps grid. On the 40 ps grid the
# output's knee at 2.42 ns falls between two points.
#
# Hand-computed crossings (trip 2 mV):
#   rising   input 1.0363636 ns   output 2.4213333 ns   delay 1.3849697 ns
#   falling  input 4.0036364 ns   output 5.3230769 ns   delay 1.3194406 ns
[waveform]
stop_ns        = 7.0
trip_v         = 0.002
input_cm_v     = 1.65
output_cm_v    = 0.6
vin            = [[0.00, -0.098], [1.00, -0.098], [1.04, 0.012], [4.00, 0.012], [4.04, -0.098]]
vout           = [[0.00, -0.6], [2.00, -0.6], [2.42, -0.05], [2.44, 0.7], [5.00, 0.7], [5.60, -0.6]]

[log]
head = """
trip_coarse         =  1.999912e-03
trip                =  2.000000e-03
"""

# ----------------------------------------------------------------------
# Cases that give a figure
# ----------------------------------------------------------------------
[[case]]
name     = "known_edges"
step_ps  = 20
diff_ps  = [0.0, 0.001]
measures = """
tpd_rise_10mv       =  1.384970e-09 targ=  2.421333e-09 trig=  1.036364e-09
tpd_fall_10mv       =  1.319441e-09 targ=  5.323077e-09 trig=  4.003636e-09
"""

# The falling edge's numbers under the rising edge's name and back.
[[case]]
name     = "swapped_sense"
step_ps  = 20
diff_ps  = [60.0, 70.0]
measures = """
tpd_rise_10mv       =  1.319441e-09 targ=  5.323077e-09 trig=  4.003636e-09
tpd_fall_10mv       =  1.384970e-09 targ=  2.421333e-09 trig=  1.036364e-09
"""

# The raw file holds every second point of the run that was measured.
[[case]]
name     = "doubled_step"
step_ps  = 40
diff_ps  = [17.0, 18.0]
measures = """
tpd_rise_10mv       =  1.384970e-09 targ=  2.421333e-09 trig=  1.036364e-09
tpd_fall_10mv       =  1.319441e-09 targ=  5.323077e-09 trig=  4.003636e-09
"""

# rise 0.5 ps off, fall 3 ps off
[[case]]
name     = "largest_on_fall"
step_ps  = 20
diff_ps  = [2.999, 3.001]
measures = """
tpd_rise_10mv       =  1.385470e-09 targ=  2.421333e-09 trig=  1.036364e-09
tpd_fall_10mv       =  1.322441e-09 targ=  5.323077e-09 trig=  4.003636e-09
"""

# rise 3 ps off, fall 0.5 ps off
[[case]]
name     = "largest_on_rise"
step_ps  = 20
diff_ps  = [2.999, 3.001]
measures = """
tpd_rise_10mv       =  1.387970e-09 targ=  2.421333e-09 trig=  1.036364e-09
tpd_fall_10mv       =  1.319941e-09 targ=  5.323077e-09 trig=  4.003636e-09
"""

# rise 3 ps short, fall 0.5 ps long
[[case]]
name     = "largest_negative"
step_ps  = 20
diff_ps  = [2.999, 3.001]
measures = """
tpd_rise_10mv       =  1.381970e-09 targ=  2.421333e-09 trig=  1.036364e-09
tpd_fall_10mv       =  1.319941e-09 targ=  5.323077e-09 trig=  4.003636e-09
"""

# rise 2.05 ps off, just past the 2 ps row
[[case]]
name     = "just_past_limit"
step_ps  = 20
diff_ps  = [2.049, 2.051]
measures = """
tpd_rise_10mv       =  1.387020e-09 targ=  2.421333e-09 trig=  1.036364e-09
tpd_fall_10mv       =  1.319441e-09 targ=  5.323077e-09 trig=  4.003636e-09
"""

# fall 1.95 ps off, just inside it
[[case]]
name     = "just_inside_limit"
step_ps  = 20
diff_ps  = [1.949, 1.951]
measures = """
tpd_rise_10mv       =  1.384970e-09 targ=  2.421333e-09 trig=  1.036364e-09
tpd_fall_10mv       =  1.321391e-09 targ=  5.323077e-09 trig=  4.003636e-09
"""

# ----------------------------------------------------------------------
# Cases that must fail
# ----------------------------------------------------------------------
[[case]]
name     = "missing_raw"
step_ps  = 20
raw      = "none"
fails    = true
measures = """
tpd_rise_10mv       =  1.384970e-09 targ=  2.421333e-09 trig=  1.036364e-09
"""

[[case]]
name     = "garbled_raw"
step_ps  = 20
raw      = "garbled"
fails    = true
measures = """
tpd_rise_10mv       =  1.384970e-09 targ=  2.421333e-09 trig=  1.036364e-09
"""

[[case]]
name     = "missing_node"
step_ps  = 20
nodes    = ["v(inp)", "v(inn)", "v(outp)"]
fails    = true
measures = """
tpd_rise_10mv       =  1.384970e-09 targ=  2.421333e-09 trig=  1.036364e-09
"""

[[case]]
name     = "missing_log"
step_ps  = 20
log      = false
fails    = true

[[case]]
name     = "garbled_measure"
step_ps  = 20
fails    = true
measures = """
tpd_rise_10mv       =  1.3849x0e-09 targ=  2.421333e-09 trig=  1.036364e-09
tpd_fall_10mv       =  1.319441e-09 targ=  5.323077e-09 trig=  4.003636e-09
"""

[[case]]
name     = "failed_measure"
step_ps  = 20
fails    = true
measures = """
tpd_rise_10mv       =  1.384970e-09 targ=  2.421333e-09 trig=  1.036364e-09
 meas tran tpd_fall_10mv trig vin val=0.002 fall=1 targ vout val=0 fall=1 failed!
"""

[[case]]
name     = "no_measure"
step_ps  = 20
fails    = true
measures = """
tpd_10mv_ns = 1.384970e+00
"""

[[case]]
name     = "no_trip"
step_ps  = 20
head     = ""
fails    = true
measures = """
tpd_rise_10mv       =  1.384970e-09 targ=  2.421333e-09 trig=  1.036364e-09
"""

# Two rising edges named, one in the waveform.
[[case]]
name     = "crossing_not_found"
step_ps  = 20
fails    = true
measures = """
tpd_rise_5mv        =  1.384970e-09 targ=  2.421333e-09 trig=  1.036364e-09
tpd_rise_10mv       =  1.384970e-09 targ=  2.421333e-09 trig=  1.036364e-09
"""
