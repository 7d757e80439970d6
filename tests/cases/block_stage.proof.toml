# ----------------------------------------------------------------------
# block_stage.proof.toml: intent of the small test stage, three rings
# ----------------------------------------------------------------------

rails = ["vdd", "tail", "vss"]

[[matched]]
name = "input_pair"
groups = [{terminal = "g", net = "inp"}, {terminal = "g", net = "inn"}]

[[matched]]
name = "loads"
groups = [{between = ["outn", "vss"]}, {between = ["outp", "vss"]}]

[[ring]]
kind = "nwell"
net = "vdd"

[[ring]]
kind = "nwell"
net = "tail"

[[ring]]
kind = "ptap"
net = "vss"
