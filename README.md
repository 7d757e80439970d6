# Koral

Koral (Kit Of Routed Analog Leaves) is a Python layout library for matched analog structures on
IHP SG13G2 thick-oxide (3.3 V) devices: sg13_hv_nmos, sg13_hv_pmos and rppd. It draws leaf devices
with the kit's SG13_dev PCells through klayout.db, tiles them by a placement pattern (ABBA, a
centroid grid such as `DABBAD/DBAABD`, a ladder with dummies), routes them, wraps them in guard
rings, and writes the GDS and a SPICE netlist from one placement record. Its first user is the
comparator and attenuator of a constant-fraction discriminator for MCP readout.

## Commands

    make          # creates .venv, installs koral, builds every cell's GDS and netlist under build/
    make test     # pytest, then `signoff run` of signoff/primitives.toml and signoff/cfd.toml with
                  # signoff/dac.toml beside them, then the offset runs against the trim search's
                  # fixture and the model against the extracted figures; prints signoff/pending last

`make primitives`, `make cfd` and `make dac` rebuild their cells every time they are called. `make dac`
draws the DAC's ladder (thr_ladder), its select inverters (thr_sel) and the whole DAC (thr_dac: the
ladder with a strip of mux switches above each tapped row, the last three levels in a column beside
it); the DAC's rows still run on its schematic until they are timed on its extraction. CI runs `bash .ci/run`,
which calls `make` and then `make test`.

## Sign-off

The project needs the `signoff` command (with ngspice, Magic, netgen, KLayout and the IHP kit under
`$PDK_ROOT`). It runs DRC, LVS, RC extraction, the benches of `benches/` on the extracted netlists at
the three corners of the specification, and the planted faults of `tests/faults/`. Its last line is
the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`; `make test` accepts PASS or OPEN and fails on anything else.

`signoff/pending` is the list of open items: every row, cell and planted fault of the specification
that is not built or not met yet, a row each with its reason. It starts as the locked list and only
shrinks as items are met; no release is cut while it holds a row. The specification itself is the
locked `signoff/*.limits.toml`, never edited here.

## Layout of the project

- `koral/`: the library (kit, leaves, patterns, record, tiler, router, rings, gds, netlist, primitives,
  the folded ladder, block and its links, compose, schematic, proof, build) and the capacitance report `python -m
  koral.caps NETLIST`
- `cells/`: one script a primitive; `netlists/`: their generated netlists (the LVS schematics)
- `cfd/`: the CFD front end's schematics (the designer's SPICE, the LVS reference), the layout
  scripts of the stage, bias, trim and attenuator, the comparator's compiler `cfd/cfd_comparator.py`
  and the front end's `cfd/cfd_frontend.py` (comparator and attenuator in one cell, every port a pin
  on its edge); `cfd/study/`: the candidates of the comparator study
- `dac/`: the threshold DAC's schematic `dac/thr_dac.spice` (ladder, mux tree, inverters), written by
  `dac/thr_dac_gen.py` and committed with it, and the layout scripts `dac/thr_ladder.py`, `dac/thr_sel.py`
  and `dac/thr_dac.py`
- `benches/primitives/`, `benches/cfd/`, `benches/dac/`: ngspice decks; each runs from its own folder, as its header says;
  `benches/cfd/search_check.py` compares the offset runs with `tests/cases/offset_search/fixture.csv`
- `views/`: the front end's hand-over views and their generators: xschem symbols (`views/symbols.py`,
  the threshold DAC's too),
  LEF abstracts from the GDS (`views/lef.py`, judged by signoff's lef check) and the Verilog-A model
  (`views/model.py`; `make views` compiles it with OpenVAF, and `views/model_check.py` in `make test`
  holds it to the figures of the same test's extracted sign-off run at tt)
- `signoff/`: the sign-off configurations, the locked limits, the pending list; `crossings_primitives.toml`,
  `crossings_cfd.toml`, `study_comparator.toml` and `study_dac.toml` are for `signoff sim` outside CI
- `doc/`: datasheets, the design review table (design_review.rst), studies and crossing reports
