Written by `.ci/run` in a clean clone of commit 6654615 on 2026-12-25, with ../shared beside it and an empty HOME. It exited 0 after 37.1 min on 8 cores, with no other simulation on the machine. `signoff run signoff/darter_quad.toml` ended SIGNOFF OPEN (2179 s): the margins row and the enable_tuning row miss and are listed in signoff/pending, and the stretch row thd_stretch misses. `signoff run signoff/gm_cell.toml` ended SIGNOFF PASS (its stretch row cell_thd_stretch misses), and the unit tests gave 170 passed. The run of commit 0c55735 (51.6 min, with other ngspice processes sharing the machine) gave the same table to the last digit. Extracted gm_cell (capacitance only) in all nine places and the replica, the other blocks from their schematics. Copied from build/signoff/darter_quad/spec/table.md and build/signoff/gm_cell/spec/table.md, where 'on the schematic' means that the other blocks have no layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole filter from enable, gain of a tone at a fifth of the cutoff, typical | at least -1, at most 1 | -0.042641 | dB | tt rsel=0 | -0.042641 | -0.013025 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff, typical | at most -40 | -55.028 | dB | tt rsel=1 | -59.361 | -55.028 | met on the schematic |
| Whole filter from enable, gain of a tone at a fifth of the cutoff | at least -1, at most 1 | -0.19659 | dB | ss_cold rsel=1 | -0.19659 | 0.012159 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff | at most -40 | -55.028 | dB | tt rsel=1 | -63.07 | -55.028 | met on the schematic |
| -3 dB cutoff on the 20 kHz range, before trim | at least 15000, at most 25000 | 15825 | Hz | ss_cold rsel=1 | 15825 | 23927 | met on the schematic |
| -3 dB cutoff on the 2 kHz range, before trim | at least 1500, at most 2500 | 1620.7 | Hz | ss_cold rsel=0 | 1620.7 | 2266.8 | met on the schematic |
| DC gain on the 20 kHz range | at least -0.5, at most 0.5 | -0.0080889 | dB | ff_hot rsel=1 | -0.0080889 | 0.001706 | met on the schematic |
| DC gain on the 2 kHz range | at least -0.5, at most 0.5 | -0.012093 | dB | ff_hot rsel=0 | -0.012093 | -0.0037697 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range | at most -40 | -47.123 | dBc | ss_cold rsel=1 | -49.533 | -47.123 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range (stretch) | at most -50 | -47.123 | dBc | ss_cold rsel=1 | -49.533 | -47.123 | missed on the schematic (stretch) |
| Output noise from .noise, 10 Hz to 200 kHz, 20 kHz range | at most 150 | 139.49 | uV | ff_hot rsel=1 | 119.4 | 139.49 | met on the schematic |
| Output noise from .noise, 10 Hz to 20 kHz, 2 kHz range | at most 300 | 81.506 | uV | ff_hot rsel=0 | 73.813 | 81.506 | met on the schematic |
| Power at typical, 1.8 V, 20 kHz range, reference current included | at most 60 | 39.741 | uW | tt rsel=1 | 39.741 | 39.741 | met on the schematic |
| Phase margin of every common-mode loop | at least 50 | 58.85 | deg | ss_cold rsel=1 | 58.85 | 165.59 | met on the schematic |
| Phase margin of every source-follower loop | at least 50 | 67.94 | deg | ff_hot rsel=0 | 67.94 | 77.73 | met on the schematic |
| Phase margin of the tuning loop | at least 50 | 72.87 | deg | ff_hot rsel=0 | 72.87 | 78.65 | met on the schematic |
| Output common mode, distance from its final value 200 us after enable | at most 10 | 4.294 | mV | tt rsel=0 | 0.113 | 4.294 | met on the schematic |
| Input-referred offset, sigma of a fixed-seed mismatch run, before trim | at most 3 | 2.7616 | mV | tt rsel=0, sigma of 30 samples | 2.2804 | 2.7616 | met on the schematic |
| Supply rejection at 1 kHz, differential output (stretch) | at least 40 | 117.86 | dB | ss_cold rsel=1 | 117.86 | 131.99 | met on the schematic (stretch) |
| Model cutoff against the transistors' cutoff | at most 3 | 1.3328 | % | ff_hot rsel=1 | 0.065533 | 1.3328 | met on the schematic |
| Passband peaking above the DC gain: the response must stay maximally flat | at most 0.3 | 0.18805 | dB | ff_hot rsel=1 | 0 | 0.18805 | met on the schematic |
| Output common mode, distance from its final value 200 us after a range change while running | at most 10 | 0.201 | mV | tt rsel=1 | 0.001 | 0.201 | met on the schematic |
| vc2 - vc1, distance from its final value 200 us after a range change while running | at most 5 | 0.045915 | % | ss_cold rsel=0 | 0.0029296 | 0.045915 | met on the schematic |
| vc2 - vc1, distance from its final value 200 us after enable | at most 5 | 9.9073 | % | ss_cold rsel=0 | 0.00072467 | 9.9073 | missed on the schematic |
| Output common mode, distance from its final value 200 us after a supply ramp with en tied to vdd | at most 10 | 1.114 | mV | tt rsel=0 | 0.02 | 1.114 | met on the schematic |
| Output common mode, distance from its final value 200 us after a 10 us supply dip to 1.0 V | at most 10 | 0.015 | mV | ff_hot rsel=0 | 0 | 0.015 | met on the schematic |
| Lowest vc2 - vc1 through the supply ramp and the dip | at least 20 | 42.754 | mV | ss_cold rsel=1 | 42.754 | 86.616 | met on the schematic |
| every current source, mirror, cascode, follower and follower load of gm_cell and cmfb beyond saturation, nodes at vcm +/-0.12 V | at least 50 | -80.79 | mV | ff_hot rsel=1 | -80.79 | -6.77 | missed on the schematic |
| Highest gain from ten times the cutoff to 1 MHz, against the DC gain (stretch) | at most -40 | -55.295 | dB | tt rsel=1 | -63.501 | -55.295 | met on the schematic (stretch) |
| Supply rejection at 1 kHz, differential output, on each mismatch sample (stretch) | at least 40 | 57.924 | dB | tt rsel=0 sample 27 | 57.924 | 106.33 | met on the schematic (stretch) |

gm_cell alone:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of one extracted gm_cell's output current, 300 mVpp differential input at 4 kHz | at most -40 | -42.215 | dBc | ss_cold rsel=0 | -52.448 | -42.215 | met |
| THD of one extracted gm_cell's output current, 300 mVpp differential input at 4 kHz (stretch) | at most -50 | -42.215 | dBc | ss_cold rsel=0 | -52.448 | -42.215 | missed (stretch) |
