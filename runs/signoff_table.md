Written by `.ci/run` in a clean clone of commit c8ac4ea on 2026-12-25, with ../shared beside it and an empty HOME. It exited 0 after 49.5 min on 8 cores, with a characterisation run of two ngspice processes sharing the machine. `signoff run signoff/darter_quad.toml` ended SIGNOFF OPEN (spec 22 of 24 items, 2898 s): the offset row (3.13 mV on the 2 kHz range against 3 mV, runs/offset_draws.txt) and the model row are listed in signoff/pending. `signoff run signoff/gm_cell.toml` ended SIGNOFF PASS, and the unit tests gave 41 passed. Extracted gm_cell (capacitance only) in all nine places, the other blocks from their schematics. Copied from build/signoff/darter_quad/spec/table.md, where 'on the schematic' means that the other blocks have no layout. The later commits change records and documents only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole filter from enable, gain of a tone at a fifth of the cutoff, typical | at least -1, at most 1 | -0.034284 | dB | tt rsel=0 | -0.034284 | -0.012523 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff, typical | at most -40 | -54.967 | dB | tt rsel=1 | -58.901 | -54.967 | met on the schematic |
| Whole filter from enable, gain of a tone at a fifth of the cutoff | at least -1, at most 1 | -0.21557 | dB | ss_cold rsel=1 | -0.21557 | 0.016209 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff | at most -40 | -54.967 | dB | tt rsel=1 | -62.566 | -54.967 | met on the schematic |
| -3 dB cutoff on the 20 kHz range, before trim | at least 15000, at most 25000 | 15794 | Hz | ss_cold rsel=1 | 15794 | 24036 | met on the schematic |
| -3 dB cutoff on the 2 kHz range, before trim | at least 1500, at most 2500 | 1609.7 | Hz | ss_cold rsel=0 | 1609.7 | 2251.6 | met on the schematic |
| DC gain on the 20 kHz range | at least -0.5, at most 0.5 | -0.0083788 | dB | ff_hot rsel=1 | -0.0083788 | 0.0023354 | met on the schematic |
| DC gain on the 2 kHz range | at least -0.5, at most 0.5 | -0.011536 | dB | ff_hot rsel=0 | -0.011536 | -0.0034859 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range | at most -40 | -46.788 | dBc | ss_cold rsel=1 | -49.396 | -46.788 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range (stretch) | at most -50 | -46.788 | dBc | ss_cold rsel=1 | -49.396 | -46.788 | missed on the schematic (stretch) |
| Output noise from .noise, 10 Hz to 200 kHz, 20 kHz range | at most 150 | 139.57 | uV | ff_hot rsel=1 | 119.53 | 139.57 | met on the schematic |
| Output noise from .noise, 10 Hz to 20 kHz, 2 kHz range | at most 300 | 82.657 | uV | ff_hot rsel=0 | 76.814 | 82.657 | met on the schematic |
| Power at typical, 1.8 V, 20 kHz range, reference current included | at most 60 | 39.688 | uW | tt rsel=1 | 39.688 | 39.688 | met on the schematic |
| Phase margin of every common-mode loop | at least 50 | 55.98 | deg | ff_hot rsel=0 | 55.98 | 90.79 | met on the schematic |
| Phase margin of every source-follower loop | at least 50 | 65.25 | deg | ff_hot rsel=0 | 65.25 | 77.6 | met on the schematic |
| Phase margin of the tuning loop | at least 50 | 74.71 | deg | ff_hot rsel=0 | 74.71 | 79.71 | met on the schematic |
| Output common mode, distance from its final value 200 us after enable | at most 10 | 4.657 | mV | tt rsel=0 | 0.125 | 4.657 | met on the schematic |
| Input-referred offset, sigma of a fixed-seed mismatch run, before trim | at most 3 | 3.1336 | mV | tt rsel=0, sigma of 30 samples | 2.067 | 3.1336 | missed on the schematic |
| Supply rejection at 1 kHz, differential output (stretch) | at least 40 | 117.88 | dB | ss_cold rsel=1 | 117.88 | 131.92 | met on the schematic (stretch) |
| Model cutoff against the transistors' cutoff | at most 3 |  | % |  |  |  | not measured |
| Passband peaking above the DC gain: the response must stay maximally flat | at most 0.3 | 0.21285 | dB | ff_hot rsel=1 | 0 | 0.21285 | met on the schematic |
| Output common mode, distance from its final value 200 us after a range change while running | at most 10 | 0.313 | mV | tt rsel=1 | 0.004 | 0.313 | met on the schematic |
| vc2 - vc1, distance from its final value 200 us after a range change while running | at most 5 | 0.036708 | % | tt rsel=1 | 0.0030815 | 0.036708 | met on the schematic |
| Output common mode, distance from its final value 200 us after a supply ramp with en tied to vdd | at most 10 | 0.287 | mV | tt rsel=0 | 0.023 | 0.287 | met on the schematic |
| Output common mode, distance from its final value 200 us after a 10 us supply dip to 1.0 V | at most 10 | 0.053 | mV | ff_hot rsel=0 | 0 | 0.053 | met on the schematic |
| Lowest vc2 - vc1 through the supply ramp and the dip | at least 20 | 42.84 | mV | ss_cold rsel=1 | 42.84 | 87.496 | met on the schematic |
| Highest gain from ten times the cutoff to 1 MHz, against the DC gain (stretch) | at most -40 | -55.345 | dB | tt rsel=1 | -63.336 | -55.345 | met on the schematic (stretch) |
| Supply rejection at 1 kHz, differential output, on each mismatch sample (stretch) | at least 40 | 63.005 | dB | tt rsel=0 sample 6 | 63.005 | 99.444 | met on the schematic (stretch) |

gm_cell (signoff run signoff/gm_cell.toml, same CI run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of one extracted gm_cell's output current, 300 mVpp differential input at 4 kHz | at most -40 | -49.821 | dBc | ff_hot rsel=0 | -52.336 | -49.821 | met |
| THD of one extracted gm_cell's output current, 300 mVpp differential input at 4 kHz (stretch) | at most -50 | -49.821 | dBc | ff_hot rsel=0 | -52.336 | -49.821 | missed (stretch) |
