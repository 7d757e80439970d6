# ----------------------------------------------------------------------
# model.py: Verilog-A front end fitted to extracted figures
# ----------------------------------------------------------------------
import argparse
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

ROOT    = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "views" / "model_figures.toml"
OUTPUT  = ROOT / "views" / "cfd_frontend.va"
STAGES  = 5
RAMP    = 50e-12
START   = -0.1
STEPS   = 100


# ----------------------------------------------------------------------
# Cascade
# ----------------------------------------------------------------------
def delays(overdrives, gain, limit, tau):
    """Delay of each overdrive on the five stages, from trip - 100 mV ramped in 50 ps."""
    overdrives = np.asarray(overdrives, dtype=float)
    step = tau / STEPS
    stop = 20 * tau * STAGES

    def slope(time, state):
        source = np.where(time < RAMP, START + (overdrives - START) * time / RAMP, overdrives)
        inputs = np.vstack([source, state[:-1]])
        return (limit * np.tanh(gain * inputs / limit) - state) / tau

    # settled at the start level
    state = np.zeros((STAGES, overdrives.size))
    level = np.full(overdrives.size, START)
    for stage in range(STAGES):
        state[stage] = limit * np.tanh(gain * level / limit)
        level = state[stage]

    # fourth-order Runge-Kutta to the output's zero crossing
    crossing = np.full(overdrives.size, np.nan)
    time = 0.0
    while time < stop and np.isnan(crossing).any():
        k1 = slope(time, state)
        k2 = slope(time + step / 2, state + step / 2 * k1)
        k3 = slope(time + step / 2, state + step / 2 * k2)
        k4 = slope(time + step, state + step * k3)
        last = state[-1].copy()
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time += step
        crossed = np.isnan(crossing) & (last < 0) & (state[-1] >= 0)
        crossing[crossed] = time - step * state[-1][crossed] / (state[-1][crossed] - last[crossed])

    trigger = RAMP * -START / (overdrives - START)
    return crossing - trigger


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------
def targets(figures):
    comparator = figures["comparator"]
    delay = (comparator["tpd_10mv_rise_ns"] + comparator["tpd_10mv_fall_ns"]) / 2 * 1e-9
    spread = (comparator["dispersion_rise_ns"] + comparator["dispersion_fall_ns"]) / 2 * 1e-9
    return delay, spread


def fit(figures):
    """Stage gain from the cascade's gain; tau and the tanh limit from delay and dispersion together."""
    comparator = figures["comparator"]
    gain = 10 ** (comparator["gain_db"] / 20 / STAGES)
    swing = comparator["out_high_v"] - comparator["out_low_v"]
    overdrives = np.array(comparator["overdrives_mv"]) * 1e-3
    ten = list(comparator["overdrives_mv"]).index(10)
    delay, spread = targets(figures)

    def miss(point):
        tau, limit = point[0] * 1e-9, point[1]
        found = delays(overdrives, gain, limit, tau)
        if np.isnan(found).any():
            return 1e3
        return (found[ten] / delay - 1) ** 2 + ((found.max() - found.min()) / spread - 1) ** 2

    # The limit is held to the extracted swing: past it, the outputs of a
    # saturated stage would leave the rails that the benches guard.
    start = [delay / STAGES * 1e9 / 2, swing / 2]
    result = minimize(miss, start, method="Nelder-Mead",
                      bounds=[(1e-3, 10.0), (1e-3, swing)],
                      options={"xatol": 1e-4, "fatol": 1e-8})
    tau, limit = result.x[0] * 1e-9, result.x[1]
    found = delays(overdrives, gain, limit, tau)
    return {"gain": gain, "limit": limit, "tau": tau, "delays": found}


# ----------------------------------------------------------------------
# Verilog-A
# ----------------------------------------------------------------------
STAGE_MODULE = """\
module cfd_stage_model(inp, inn, outp, outn, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    electrical inp, inn, outp, outn, vdd, vss;
    electrical state;

    parameter real gain   = {gain:.6g};
    parameter real limit  = {limit:.6g};
    parameter real tau    = {tau:.6g};
    parameter real offset = {offset:.6g};
    parameter real out_cm = {out_cm:.6g};
    parameter real rout   = 10;

    analog begin
        I(state) <+ V(state) - limit * tanh(gain * (V(inp, inn) - offset) / limit);
        I(state) <+ ddt(tau * V(state));
        I(outp, vss) <+ (V(outp, vss) - out_cm - V(state) / 2) / rout;
        I(outn, vss) <+ (V(outn, vss) - out_cm + V(state) / 2) / rout;
    end
endmodule
"""

BIAS_MODULE = """\
module cfd_bias_model(iref, vdd, vss);
    inout iref, vdd, vss;
    electrical iref, vdd, vss;

    parameter real supply = {supply:.6g};
    parameter real rref   = 10e3;

    analog begin
        I(vdd, vss)  <+ supply;
        I(iref, vss) <+ V(iref, vss) / rref;
    end
endmodule
"""

FRONTEND_MODULE = """\
module cfd_frontend_model(dly, pk, ref, outp, outn, iref, t0, t1, t2, t3, ts, vdd, vss);
    inout dly, pk, ref, outp, outn, iref, t0, t1, t2, t3, ts, vdd, vss;
    electrical dly, pk, ref, outp, outn, iref, t0, t1, t2, t3, ts, vdd, vss;
    electrical s1, s2, s3, s4, s5;

    parameter real gain     = {gain:.6g};
    parameter real limit    = {limit:.6g};
    parameter real tau      = {tau:.6g};
    parameter real offset   = {offset:.6g};
    parameter real out_cm   = {out_cm:.6g};
    parameter real rout     = 10;
    parameter real fraction = {fraction:.8g};
    parameter real rin      = {rin:.6g};
    parameter real supply   = {supply:.6g};
    parameter real rref     = 10e3;

    real att;

    analog begin
        // attenuator
        I(pk, ref) <+ V(pk, ref) / rin;
        att = fraction * V(pk, ref);

        // five stages
        I(s1) <+ V(s1) - limit * tanh(gain * (V(dly, ref) - att - offset) / limit);
        I(s1) <+ ddt(tau * V(s1));
        I(s2) <+ V(s2) - limit * tanh(gain * V(s1) / limit);
        I(s2) <+ ddt(tau * V(s2));
        I(s3) <+ V(s3) - limit * tanh(gain * V(s2) / limit);
        I(s3) <+ ddt(tau * V(s3));
        I(s4) <+ V(s4) - limit * tanh(gain * V(s3) / limit);
        I(s4) <+ ddt(tau * V(s4));
        I(s5) <+ V(s5) - limit * tanh(gain * V(s4) / limit);
        I(s5) <+ ddt(tau * V(s5));
        I(outp, vss) <+ (V(outp, vss) - out_cm - V(s5) / 2) / rout;
        I(outn, vss) <+ (V(outn, vss) - out_cm + V(s5) / 2) / rout;

        // supply and trim reference
        I(vdd, vss)  <+ supply;
        I(iref, vss) <+ V(iref, vss) / rref;
    end
endmodule
"""


def verilog(figures, fitted):
    comparator = figures["comparator"]
    attenuator = figures["attenuator"]
    reference = figures["bench"]["iref_ua"] * 1e-6
    numbers = {
        "gain":     fitted["gain"],
        "limit":    fitted["limit"],
        "tau":      fitted["tau"],
        "offset":   comparator["trip_mv"] * 1e-3,
        "out_cm":   (comparator["out_high_v"] + comparator["out_low_v"]) / 2,
        "fraction": 0.5 * (1 + attenuator["ferr_pct"] / 100),
        "rin":      attenuator["rin_kohm"] * 1e3,
        "supply":   comparator["idd_ma"] * 1e-3 - reference,
    }
    head = "\n".join([
        "// ----------------------------------------------------------------------",
        "// cfd_frontend.va: behavioural CFD front end, five tanh stages",
        "// ----------------------------------------------------------------------",
        "// Generated by views/model.py from views/model_figures.toml; edit those.",
        "// The supply current leaves out the trim reference, which returns to vss",
        "// through rref. The trim code is not modelled. The outputs are Norton",
        "// sources of rout: ideal sources stalled ngspice's transient on the",
        "// delay deck's 20 fF loads once the cascade had settled.",
        '`include "disciplines.vams"',
        '`include "constants.vams"',
        "",
    ])
    modules = [STAGE_MODULE.format(**numbers), BIAS_MODULE.format(**numbers), FRONTEND_MODULE.format(**numbers)]
    return head + "\n" + "\n".join(modules)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the front end's Verilog-A model and write it.")
    parser.add_argument("--figures", type=Path, default=FIGURES)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    figures = tomllib.loads(arguments.figures.read_text())
    fitted = fit(figures)
    delay, spread = targets(figures)
    found = fitted["delays"]
    ten = list(figures["comparator"]["overdrives_mv"]).index(10)
    print(f"stage gain {fitted['gain']:.4f}, limit {fitted['limit']:.4f} V, tau {fitted['tau'] * 1e12:.1f} ps")
    print(f"delay at 10 mV {found[ten] * 1e9:.3f} ns (target {delay * 1e9:.3f}), "
          f"dispersion {(found.max() - found.min()) * 1e9:.3f} ns (target {spread * 1e9:.3f})")
    print("delays " + ", ".join(f"{value * 1e9:.3f}" for value in found) + " ns")

    arguments.output.write_text(verilog(figures, fitted))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
