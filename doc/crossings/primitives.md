# Release 0.1 primitives at the corner crossings

The three matched primitives of release 0.1 (koral_pair, koral_mirror and koral_string) were
simulated once on their RC-extracted netlists at the four corner crossings of "Koral: architecture
and plan", section 1.1. The sign-off benches were used unchanged, without mismatch. Every figure
stays inside its locked limit at every crossing, so no cell was changed and no crossing becomes a
row. These runs are not part of CI.

## 1. Corners

The benches ran at the three sign-off corners and the four crossings listed below. The names are
those of the configuration.

| Corner            | MOS | rppd | Supply | Temperature |
|-------------------|-----|------|--------|-------------|
| tt                | tt  | typ  | 3.3 V  | 27 C        |
| ss                | ss  | wcs  | 3.0 V  | 125 C       |
| ff                | ff  | bcs  | 3.6 V  | -40 C       |
| slow_cold         | ss  | wcs  | 3.0 V  | -40 C       |
| fast_hot_low      | ff  | bcs  | 3.0 V  | 125 C       |
| slow_mos_fast_res | ss  | bcs  | 3.0 V  | 125 C       |
| fast_mos_slow_res | ff  | wcs  | 3.6 V  | -40 C       |

## 2. Runs

The configuration `signoff/crossings_primitives.toml` includes the locked limits of the primitives,
so tt, ss, ff and the limits are those of the sign-off. It adds the four crossings and the pair,
mirror and string benches. It must be used with `signoff sim` only. A `signoff run` of it fails the
proof rows of the included limits, because it lists no proof benches. `make test` does not read it,
and `signoff lock` printed LOCK PASS with the file in place.

The cells were built with `make primitives`, and the netlists it wrote were equal to the committed
ones. The three benches were then run from the project root:

```
signoff sim signoff/crossings_primitives.toml pair --samples 0
signoff sim signoff/crossings_primitives.toml mirror --samples 0
signoff sim signoff/crossings_primitives.toml string --samples 0
```

Each command ran its bench at all seven corners on the netlists extracted by Magic (parasitics
"rc"), with signoff 1.6c and ngspice 45. The runs were made on an export of commit 73905ce with
the new configuration added, which was not committed yet. Uncommitted edits in other files of the
working tree were not part of the runs.

## 3. Results

The figures below are as signoff printed them, against the locked limits.

| Corner            | pair.vos_mv (mV) | mirror.err_pct (%) | string.err_pct (%) |
|-------------------|------------------|--------------------|--------------------|
| Limit             | within +-0.5     | within +-0.5       | within +-0.2       |
| tt                | 5.7447e-06       | -0.0042413         | -0.068208          |
| ss                | 5.4054e-06       | -0.003356          | -0.061157          |
| ff                | 6.1766e-06       | -0.0049432         | -0.076011          |
| slow_cold         | 5.8953e-06       | -0.0048516         | -0.062741          |
| fast_hot_low      | 5.5442e-06       | -0.0033633         | -0.074159          |
| slow_mos_fast_res | 5.4054e-06       | -0.003356          | -0.074159          |
| fast_mos_slow_res | 6.1766e-06       | -0.0049432         | -0.062741          |

The verdict for each cell is given by its worst crossing in the following table.

| Cell         | Worst crossing                   | Figure        | Share of limit | Verdict               |
|--------------|----------------------------------|---------------|----------------|-----------------------|
| koral_pair   | fast_mos_slow_res                | 6.18e-06 mV   | under 0.01 %   | met at every crossing |
| koral_mirror | fast_mos_slow_res                | -0.00494 %    | 1.0 %          | met at every crossing |
| koral_string | fast_hot_low, slow_mos_fast_res  | -0.0742 %     | 37 %           | met at every crossing |

No crossing is worse than ff for any cell. For the pair and the mirror fast_mos_slow_res equals ff,
and for the string ff remains the worst of the seven corners.

## 4. Consistency

The string holds no MOS. Its two crossings with bcs at 125 C agree to every printed digit, and so do
its two crossings with wcs at -40 C, although the MOS corner and, in the second case, the supply
differ. Its error is larger with bcs than with wcs, as expected of a wiring error whose share grows
as the rppd units get smaller.

The pair and the mirror hold no rppd. Their figures at slow_mos_fast_res equal those at ss, and at
fast_mos_slow_res those at ff, which differ from them only in the rppd corner.

The pair's offset is a few nanovolts at every corner, far below the 10 uV step of the bench's fine
sweep, so no systematic offset is resolved at any crossing.

Both MOS cells were still biased normally at the crossings. The operating points in the next table
come from the run decks that `signoff sim` left for each crossing, run again with `ngspice -b` after
a print of the node voltages and of the mirror output current was added.

| Crossing          | Pair v(tail) | Pair v(dp), v(dn) | Mirror v(ref) | Mirror i(vsense) |
|-------------------|--------------|-------------------|---------------|------------------|
| slow_cold         | 2.662 V      | 0.200 V           | 1.109 V       | 20.00 uA         |
| fast_hot_low      | 2.507 V      | 0.200 V           | 0.994 V       | 20.00 uA         |
| slow_mos_fast_res | 2.597 V      | 0.200 V           | 1.110 V       | 20.00 uA         |
| fast_mos_slow_res | 2.952 V      | 0.200 V           | 0.997 V       | 20.00 uA         |

The pair's tail sits at least 1.0 V above its common mode (1.5 V, or 1.8 V at 3.6 V), and each
input device keeps more than 2.3 V from source to drain. The mirror input sits between 1.0 V and
1.1 V, and its output current is the 20 uA reference to within 0.005 %.
