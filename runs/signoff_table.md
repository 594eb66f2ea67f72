Written by `.ci/run` in a clean clone of commit 0db9ecd on 2026-12-25, with ../shared beside it and an empty HOME. It exited 2 after 43.6 min on 8 cores, with no other simulation on the machine. `signoff run signoff/darter_quad.toml` ended SIGNOFF FAIL (2568 s): the offset row read 3.68 mV on the 2 kHz range and was not yet listed in signoff/pending. Sixteen keep-alive devices added to tune_amp had given the 30 fixed seeds other draws, and the design's expected sigma there is 3.18 mV (runs/offset_sensitivity.txt), so the row, met before at 2.76 mV, now misses and is listed. The margins row misses and is listed, and the stretch row thd_stretch misses. Both planted faults were caught. `signoff run signoff/gm_cell.toml` ended SIGNOFF PASS (its stretch row cell_thd_stretch misses), and the unit tests gave 170 passed. The run of commit 5e89f55, which lists the offset row in signoff/pending and changes no circuit, exited 0 after 46.2 min with the same values to the last digit (build/signoff/darter_quad/spec/values.csv and build/signoff/gm_cell/spec/values.csv compared whole), and `signoff run signoff/darter_quad.toml` ended SIGNOFF OPEN. Extracted gm_cell (capacitance only) in all nine places and the replica, the other blocks from their schematics. Copied from build/signoff/darter_quad/spec/table.md and build/signoff/gm_cell/spec/table.md, where 'on the schematic' means that the other blocks have no layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole filter from enable, gain of a tone at a fifth of the cutoff, typical | at least -1, at most 1 | -0.042702 | dB | tt rsel=0 | -0.042702 | -0.01305 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff, typical | at most -40 | -54.929 | dB | tt rsel=1 | -59.37 | -54.929 | met on the schematic |
| Whole filter from enable, gain of a tone at a fifth of the cutoff | at least -1, at most 1 | -0.19645 | dB | ss_cold rsel=1 | -0.19645 | 0.012075 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff | at most -40 | -54.929 | dB | tt rsel=1 | -63.093 | -54.929 | met on the schematic |
| -3 dB cutoff on the 20 kHz range, before trim | at least 15000, at most 25000 | 15817 | Hz | ss_cold rsel=1 | 15817 | 23971 | met on the schematic |
| -3 dB cutoff on the 2 kHz range, before trim | at least 1500, at most 2500 | 1620 | Hz | ss_cold rsel=0 | 1620 | 2272 | met on the schematic |
| DC gain on the 20 kHz range | at least -0.5, at most 0.5 | -0.0080675 | dB | ff_hot rsel=1 | -0.0080675 | 0.001704 | met on the schematic |
| DC gain on the 2 kHz range | at least -0.5, at most 0.5 | -0.012057 | dB | ff_hot rsel=0 | -0.012057 | -0.0037659 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range | at most -40 | -47.121 | dBc | ss_cold rsel=1 | -49.523 | -47.121 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range (stretch) | at most -50 | -47.121 | dBc | ss_cold rsel=1 | -49.523 | -47.121 | missed on the schematic (stretch) |
| Output noise from .noise, 10 Hz to 200 kHz, 20 kHz range | at most 150 | 139.39 | uV | ff_hot rsel=1 | 119.43 | 139.39 | met on the schematic |
| Output noise from .noise, 10 Hz to 20 kHz, 2 kHz range | at most 300 | 81.394 | uV | ff_hot rsel=0 | 73.832 | 81.394 | met on the schematic |
| Power at typical, 1.8 V, 20 kHz range, reference current included | at most 60 | 39.804 | uW | tt rsel=1 | 39.804 | 39.804 | met on the schematic |
| Phase margin of every common-mode loop | at least 50 | 58.85 | deg | ss_cold rsel=1 | 58.85 | 165.42 | met on the schematic |
| Phase margin of every source-follower loop | at least 50 | 67.92 | deg | ff_hot rsel=0 | 67.92 | 77.73 | met on the schematic |
| Phase margin of the tuning loop | at least 50 | 73.15 | deg | ff_hot rsel=0 | 73.15 | 78.87 | met on the schematic |
| Output common mode, distance from its final value 200 us after enable | at most 10 | 3.605 | mV | tt rsel=0 | 0.119 | 3.605 | met on the schematic |
| Input-referred offset, sigma of a fixed-seed mismatch run, before trim | at most 3 | 3.6802 | mV | tt rsel=0, sigma of 30 samples | 2.3688 | 3.6802 | missed on the schematic |
| Supply rejection at 1 kHz, differential output (stretch) | at least 40 | 117.87 | dB | ss_cold rsel=1 | 117.87 | 131.96 | met on the schematic (stretch) |
| Model cutoff against the transistors' cutoff | at most 3 | 1.3416 | % | ff_hot rsel=1 | 0.071766 | 1.3416 | met on the schematic |
| Passband peaking above the DC gain: the response must stay maximally flat | at most 0.3 | 0.18974 | dB | ff_hot rsel=1 | 0 | 0.18974 | met on the schematic |
| Output common mode, distance from its final value 200 us after a range change while running | at most 10 | 0.33 | mV | ff_hot rsel=1 | 0.002 | 0.33 | met on the schematic |
| vc2 - vc1, distance from its final value 200 us after a range change while running | at most 5 | 0.034623 | % | ff_hot rsel=1 | 0.00099929 | 0.034623 | met on the schematic |
| vc2 - vc1, distance from its final value 200 us after enable | at most 5 | 3.2736 | % | ss_cold rsel=0 | 0.00032562 | 3.2736 | met on the schematic |
| Output common mode, distance from its final value 200 us after a supply ramp with en tied to vdd | at most 10 | 0.781 | mV | tt rsel=0 | 0.019 | 0.781 | met on the schematic |
| Output common mode, distance from its final value 200 us after a 10 us supply dip to 1.0 V | at most 10 | 0.015 | mV | ff_hot rsel=0 | 0 | 0.015 | met on the schematic |
| Lowest vc2 - vc1 through the supply ramp and the dip | at least 20 | 42.702 | mV | ss_cold rsel=1 | 42.702 | 86.227 | met on the schematic |
| every current source, mirror, cascode, follower and follower load of gm_cell and cmfb beyond saturation, nodes at vcm +/-0.12 V | at least 50 | -82.03 | mV | ff_hot rsel=1 | -82.03 | -6.55 | missed on the schematic |
| Highest gain from ten times the cutoff to 1 MHz, against the DC gain (stretch) | at most -40 | -55.289 | dB | tt rsel=1 | -63.509 | -55.289 | met on the schematic (stretch) |
| Supply rejection at 1 kHz, differential output, on each mismatch sample (stretch) | at least 40 | 59.034 | dB | tt rsel=0 sample 22 | 59.034 | 96.676 | met on the schematic (stretch) |

gm_cell alone:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of one extracted gm_cell's output current, 300 mVpp differential input at 4 kHz | at most -40 | -42.223 | dBc | ss_cold rsel=0 | -52.43 | -42.223 | met |
| THD of one extracted gm_cell's output current, 300 mVpp differential input at 4 kHz (stretch) | at most -50 | -42.223 | dBc | ss_cold rsel=0 | -52.43 | -42.223 | missed (stretch) |
