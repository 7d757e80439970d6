# ----------------------------------------------------------------------
# ladder_halves.proof.toml: proof intent of the small test ladder
# ----------------------------------------------------------------------

rails = ["vss"]

[[matched]]
name = "halves"
groups = [{between = ["bot", "t4"]}, {chain = ["t4", "top"]}]

[[ring]]
kind = "ptap"
net = "vss"
