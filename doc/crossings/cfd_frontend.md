# Front end at the corner crossings

The front end (cfd_frontend, the comparator with the attenuator in its corner) was simulated on its
RC-extracted netlist at the four corner crossings of "Koral: architecture and plan", section 1.1,
with the walk testbench, the only bench of the front end. The walk meets its 601 ps goal at every
crossing. These runs are not part of CI.

## 1. Runs

The crossings are defined in `signoff/crossings_cfd.toml`, which lists the front end's layout with
RC extraction and the walk bench. It was run on commit dac54cb with

    signoff sim signoff/crossings_cfd.toml walk --corner slow_cold,fast_hot_low,slow_mos_fast_res,fast_mos_slow_res --samples 0

The three sign-off corners are from `signoff run signoff/cfd.toml` on the same commit.

## 2. Results

The bench drives dly with the MCP pulse of the CFD paper's Eq. (1) (rise 0.5 ns, fall 2 ns) 5 ns
after an ideal peak detector has raised pk to its peak, at 50, 100, 200 and 500 mV above ref. Each
trigger time is the output's rising zero crossing after the ideal crossing, the delayed pulse at
half its peak (201.9 ps after the delayed pulse starts). The trigger times and the walk, largest
minus least, are listed below in ps.

| Corner            | 50 mV  | 100 mV | 200 mV | 500 mV | Walk   |
|-------------------|--------|--------|--------|--------|--------|
| Goal              |        |        |        |        | 601 or less |
| tt                | 1241.9 | 1187.2 | 1135.2 | 1073.1 | 168.8  |
| ss                | 1401.3 | 1342.5 | 1280.1 | 1210.4 | 190.9  |
| ff                | 1111.7 | 1062.6 | 1015.8 | 959.8  | 152.0  |
| slow_cold         | 1301.9 | 1251.7 | 1206.2 | 1164.8 | 137.1  |
| fast_hot_low      | 1181.8 | 1134.1 | 1080.6 | 1011.9 | 170.0  |
| slow_mos_fast_res | 1186.5 | 1143.8 | 1094.4 | 1041.9 | 144.6  |
| fast_mos_slow_res | 1298.0 | 1242.5 | 1187.8 | 1126.0 | 172.0  |

The trigger time falls with the amplitude at every corner, because a larger pulse crosses its
half height with a steeper slope and so builds up the comparator's overdrive sooner. The walk is
largest at ss, where the comparator is slowest. The comparator's offset is not in these runs
(no mismatch, trim code 0); a 4.8 mV offset would move the 50 mV pulse's trigger by about 4.8 /
93.5 ns, 51 ps, and the 500 mV pulse's by 5 ps.
