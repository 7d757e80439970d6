# ----------------------------------------------------------------------
# cases.toml: signoff sim outputs the study must refuse
# ----------------------------------------------------------------------
# Each case is sim_good.txt or values_good.csv with one text replaced
# wherever it stands, or with the whole text given.

# ----------------------------------------------------------------------
# Output of signoff sim
# ----------------------------------------------------------------------
[[sim]]
name    = "garbled_figure"
replace = ["gain_db=44.878\n", "gain_db=44.8.78\n"]
quoted  = "gain ss iref=10u"

[[sim]]
name    = "figure_without_value"
replace = ["idd_ma=0.82947,", "idd_ma=none,"]
quoted  = "supply ss iref=10u"

[[sim]]
name    = "failed_run"
replace = ["gain ss iref=10u: trip_coarse=1.7966e-08, trip=3.5041e-08, gain_db=44.878",
           "gain ss iref=10u: ngspice: Error: dc_guard: v(outp) leaves -0.3 V to vdd + 0.3 V in plot dc1; see runs/spec/gain/ss/run.log"]
quoted  = "gain ss iref=10u"

[[sim]]
name    = "failed_samples"
replace = ["mismatch: trim_code=0..2(sigma 1), trim_side=1, trip=0.00032485..0.0015033(sigma 0.00067), vos_mv=0.32485..1.5033(sigma 0.67)",
           "mismatch: 3 of 200 runs failed: ngspice: Error: dc_guard: v(outp) leaves -0.3 V to vdd + 0.3 V in plot dc2; see runs/spec/offset/ss_sample_7/run.log"]
quoted  = "offset ss iref=10u"

[[sim]]
name    = "cut_short"
replace = [", recompute_diff_ps=0.00047239\n", " and 3 more\n"]
quoted  = "delay ss iref=10u"

[[sim]]
name    = "stray_line"
replace = ["row gain, met", "Traceback (most recent call last):\nrow gain, met"]
quoted  = "Traceback"

[[sim]]
name    = "unknown_corner"
replace = ["gain ss iref=10u:", "gain sf iref=10u:"]
quoted  = "gain sf iref=10u"

[[sim]]
name    = "no_runs"
whole   = "Not a sign-off. Schematic of cfd_comparator; runs in build/study\n"
quoted  = "no run"

# ----------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------
[[values]]
name    = "garbled_value"
replace = ["1.715659956845502", "1.71565x"]
quoted  = "line 3"

[[values]]
name    = "missing_column"
replace = ["row,where,value,unit,netlist", "row,where,unit,netlist"]
quoted  = "line 2"

[[values]]
name    = "corner_missing"
replace = ["\"ss iref=10u", "\"slow_cold iref=10u"]
quoted  = "differ"
