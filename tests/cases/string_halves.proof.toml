# ----------------------------------------------------------------------
# string_halves.proof.toml: intent of a test rppd string
# ----------------------------------------------------------------------

rails = ["vss"]

[[matched]]
name = "halves"
groups = [{between = ["top", "tap"]}, {between = ["tap", "bot"]}]

[[ring]]
kind = "ptap"
net = "vss"
