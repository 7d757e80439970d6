# cfd_frontend: front end of the constant-fraction discriminator

## 1. Description

cfd_frontend holds the comparator (cfd_comparator) and the attenuator (cfd_attenuator) of a
constant-fraction discriminator for MCP readout. The attenuator halves the peak detector's output
about the reference, and the comparator compares the delayed pulse with it. The comparator's
output rises when the delayed pulse crosses half its peak, whatever the pulse's amplitude. The
peak detector and the delay are outside the cell. The schematic is `cfd/cfd_frontend.spice`, and
`cfd/cfd_frontend.py` draws the cell.

The blocks are described in their own datasheets ("cfd_comparator: five-stage comparator of the CFD
front end", "cfd_attenuator: fraction attenuator of the CFD front end" and "cfd_trim: offset trim
of the comparator").

## 2. Ports

The ports are listed in the order of the subcircuit, each with the edge that holds its pin.

| Port       | Edge  | Description                                                            |
|------------|-------|------------------------------------------------------------------------|
| dly        | west  | delayed pulse, the comparator's positive input, Metal2                 |
| pk         | west  | peak detector output, the attenuator's input, Metal2                   |
| ref        | west  | the attenuator's reference node, the preamplifier's rest level, Metal2 |
| outp, outn | east  | the comparator's outputs, high (outp above outn) on a trigger          |
| iref       | south | trim reference current, 10 uA sunk into the cell from vdd, Metal3      |
| t0..t3, ts | south | trim code and side, static, high (vdd) selects, Metal3; set on each die for the offset row to hold (section 4.2) |
| vdd        | south | supply, 3.3 V +- 10 %, Metal3                                          |
| vss        | south | ground, Metal3                                                         |

## 3. Operating conditions

The front end is specified over the conditions below ("Koral: architecture and plan", section
1.1).

| Condition          | Value                                          |
|--------------------|------------------------------------------------|
| Supply             | 3.0 to 3.6 V                                   |
| Temperature        | -40 to 125 C                                   |
| Reference (ref)    | vdd/2                                          |
| Pulse above ref    | 50 to 500 mV                                   |
| Trim reference     | 10 uA                                          |
| Output load        | 20 fF a side                                   |

## 4. Performance

Every figure in this section is from `bash .ci/run` on a clean clone of commit dac54cb, whose
`signoff run signoff/cfd.toml` runs each row on the extracted netlist of its cell at tt, ss and ff.

### 4.1 Walk

The walk bench (`benches/cfd/walk.sp`) drives dly with the MCP pulse of the CFD paper's Eq. (1)
(rise 0.5 ns, fall 2 ns) through an ideal 5 ns delay, and pk with an ideal peak detector, at 50,
100, 200 and 500 mV above ref. Each trigger time is the output's rising zero crossing after the
delayed pulse's own crossing of half its peak. The walk is the largest minus the least trigger
time, and is listed below.

| Corner | Walk     | Goal           |
|--------|----------|----------------|
| tt     | 168.8 ps | 601 ps or less |
| ss     | 190.9 ps | 601 ps or less |
| ff     | 152.0 ps | 601 ps or less |

The trigger times against the amplitude are plotted below, from `signoff sim signoff/cfd.toml walk
--corner tt,ss,ff --samples 0` on commit 86b9e69, drawn by `.venv/bin/python
doc/datasheets/cfd_frontend_plots.py --walk OUTPUT`. The runs at the corner crossings are given in
"Front end at the corner crossings".

![Trigger time against amplitude](cfd_frontend_walk.png)

The runs hold no mismatch and the trim code at zero. A residual offset moves each trigger by the
offset over the pulse's slope at half height (1.87 times the amplitude per ns), 51 ps at 50 mV for
the 4.8 mV bound of the comparator's offset row at ff.

### 4.2 Comparator and attenuator

The blocks' rows are listed below. Each figure is the worst of the edges, supply points and
samples at its corner. The offset and the fraction error are the bound of mean +- 3 sigma
farther from zero, with its sign, over 40 Monte Carlo samples a corner. The offset row holds once
the trim code has been set on each die ("cfd_comparator: five-stage comparator of the CFD front
end", section 5). With the code at zero, abs(mean) + 3 sigma is 13.3 to 14.2 mV at tt, ss and ff,
past the 9 mV limit (200 samples a corner on the schematic, `.venv/bin/python
doc/studies/comparator_study.py` at commit f72a239, "Comparator sizing study", sections 3 and 6).

| Row                          | tt        | ss        | ff        | Limit           |
|------------------------------|-----------|-----------|-----------|-----------------|
| Offset, trimmed, mean +- 3 sigma | -2.95 mV | -3.39 mV | -4.82 mV | within +-9 mV   |
| DC gain                      | 47.70 dB  | 45.30 dB  | 49.84 dB  | 40 dB or more   |
| Delay at 10 mV overdrive     | 2.016 ns  | 2.290 ns  | 1.792 ns  | 3 ns or less    |
| Dispersion, 5 to 100 mV      | 1.313 ns  | 1.468 ns  | 1.178 ns  | 1.5 ns or less  |
| Supply current               | 0.804 mA  | 0.817 mA  | 0.858 mA  | 1.2 mA or less  |
| Fraction error, mean +- 3 sigma | -0.485 % | -0.482 % | -0.488 % | within +-1 %    |
| Fraction error at ref + 50 mV | -0.066 % | -0.059 %  | -0.073 %  | within +-1 %    |

## 5. Layout

The attenuator stands in the comparator's south-west corner, under stage 1's route to the trim,
and its output rises on Metal3 to the comparator's negative input. Its ring is strapped to the
trim's ring on Metal2. The layout figures are given in the following table, from the run of
section 4.

| Check                          | Result                                  |
|--------------------------------|-----------------------------------------|
| DRC                            | no violation                            |
| LVS (against cfd/cfd_frontend.spice) | 176 devices and 13 ports match    |
| Extraction                     | 661.1 fF and 3147 resistors of wiring   |
| Area (cfd_frontend.area_um2)   | 16,261 um2 (170.6 um by 95.3 um), at most 20,000 um2 |
| Centroids, dummies, rings      | 0, 0, 0 (frontend_centroid, frontend_dummies, frontend_rings) |
| Least pair side by side        | 25.89 % (printed)                       |

The DRC row is the kit's deck, which does not report M3.e between two separate lines; Koral's
route check holds M3.e on the front end, as "cfd_bias: constant-gm bias of the comparator", section
3, gives.

The intent `cfd/cfd_frontend.proof.toml` declares the comparator's pairs, matched sets and rings
under the front end's net names, the attenuator's halves and its ring. The side-by-side share is
least on dly and att, which run as a pair only inside stage 1.

## 6. Views

The views that a user of the front end places in a design of their own are listed below. Each is
written by a generator committed beside it.

| View               | File                    | Generator          | Checked by                              |
|--------------------|-------------------------|--------------------|-----------------------------------------|
| Schematic          | cfd/cfd_frontend.spice  | none, the designer's SPICE | LVS against the layout          |
| Layout             | build/gds/cfd_frontend.gds | cfd/cfd_frontend.py (`make cfd`) | DRC and LVS, section 5 |
| xschem symbol      | views/cfd_frontend.sym  | views/symbols.py   | tests/test_symbols.py netlists a one-instance schematic and compares the pins with the ports |
| LEF abstract       | views/cfd_frontend.lef  | views/lef.py       | signoff's lef check: 13 pins, every piece of metal under a PIN or OBS |
| Verilog-A model    | views/cfd_frontend.va   | views/model.py     | views/model_check.py in `make test`, section 6.1 |

The comparator and the attenuator have a symbol and a LEF of their own beside these. xschem netlists
an empty subcircuit for a symbol that has no schematic of its own, so the front end's netlist must
be included ahead of the netlist that xschem writes.

### 6.1 Behavioural model

The model holds the attenuator as its fraction, 0.5 (1 + ferr) about ref with ferr = -0.066 %, and
the comparator as its offset (66 uV) and five stages, each a gain of 2.999 limited by its own tanh
(1.355 V) ahead of one pole of 289.2 ps, with the supply current as a constant. views/model.py fits
the time constant and the limit to the extracted 10 mV delay and dispersion together, from the
figures in views/model_figures.toml, which name their runs. In `make test`,
`.venv/bin/python views/model_check.py` runs the gain, delay and supply decks on the model built by
`make views` and compares what they print with what the same decks printed at tt in that test's
`signoff run signoff/cfd.toml` (its logs under build/signoff/cfd/spec). The comparison is given
below, from `make test` at commit 5ea35bd.

| Figure                  | Model     | Extracted | Difference | Limit   |
|-------------------------|-----------|-----------|------------|---------|
| Gain                    | 47.70 dB  | 47.70 dB  | 0.00 dB    | 1 dB    |
| Delay at 10 mV, rising  | 2.089 ns  | 1.994 ns  | +4.7 %     | 10 %    |
| Delay at 10 mV, falling | 2.089 ns  | 2.016 ns  | +3.6 %     | 10 %    |
| Dispersion, rising      | 1.237 ns  | 1.276 ns  | -3.1 %     | 20 %    |
| Dispersion, falling     | 1.237 ns  | 1.313 ns  | -5.8 %     | 20 %    |
| Supply current          | 0.8035 mA | 0.8035 mA | 0.0 %      | 5 %     |

The model is the same on both edges and ignores the trim code. The decks run the comparator's part
through views/cfd_comparator_model.spice. The front-end module cfd_frontend_model, attenuator
included, runs in the walk deck through views/cfd_frontend_model.spice; each trigger time is held to
the delay's 10 % and the walk to the dispersion's 20 %. Its rows are given below, from
`.venv/bin/python views/model_check.py --run DIR` at the commit that adds them, where DIR is the
spec folder of `signoff run signoff/cfd.toml` in `.ci/run` at commit fcfb830. Three rows miss; they
are listed in signoff/pending (handover:cfd_frontend:veriloga) and do not fail `make test`, while a
missing figure does.

| Figure                  | Model      | Extracted  | Difference | Limit   |
|-------------------------|------------|------------|------------|---------|
| Trigger at 50 mV        | 1333.7 ps  | 1241.9 ps  | +7.4 %     | 10 %    |
| Trigger at 100 mV       | 1292.0 ps  | 1187.2 ps  | +8.8 %     | 10 %    |
| Trigger at 200 mV       | 1251.0 ps  | 1135.2 ps  | +10.2 %    | 10 %    |
| Trigger at 500 mV       | 1199.5 ps  | 1073.1 ps  | +11.8 %    | 10 %    |
| Walk                    | 134.3 ps   | 168.8 ps   | -20.4 %    | 20 %    |

The stages' time constant sets the walk almost alone: at tt the module's walk is 133.2 ps with the
tanh limit at 1.0 V and 133.9 ps at 2.0 V, 126.2 ps with a stage gain of 3.5 and 133.8 ps at 2.5,
but 107.0 ps with tau at 230 ps and 164.9 ps at 350 ps (ngspice run directly on walk.sp, one
parameter changed at a time). Five equal poles fitted to step delays answer the pulse's ramp with a
weaker slope dependence than the extracted comparator; the model stays as the plan specifies it.
