# ----------------------------------------------------------------------
# thr_sel.proof.toml: proof intent, select inverters' two rings
# ----------------------------------------------------------------------

cell = "thr_sel"
rails = ["vdd", "vss"]

[[ring]]
kind = "nwell"
net = "vdd"

[[ring]]
kind = "ptap"
net = "vss"
