Written by `.ci/run` in a clean clone of commit 56fdf37 on 2026-12-25, with ../shared beside it and an empty HOME. It exited non-zero after 47 min on 8 cores, with the crossings runs sharing the machine: `signoff run signoff/darter_quad.toml` ended SIGNOFF FAIL (spec 22 of 24 items, 2746 s) on the offset row (3.13 mV on the 2 kHz range against 3 mV, runs/offset_draws.txt) and the model row, which signoff/pending already listed; `signoff run signoff/gm_cell.toml` ended SIGNOFF PASS. Extracted gm_cell (capacitance only) in all nine places, the other blocks from their schematics. Copied from build/signoff/darter_quad/spec/table.md, where 'on the schematic' means that the other blocks have no layout. The later commits list the offset row in signoff/pending and change documents and records only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole filter from enable, gain of a tone at a fifth of the cutoff, typical | at least -1, at most 1 | -0.034274 | dB | tt rsel=0 | -0.034274 | -0.012541 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff, typical | at most -40 | -55.009 | dB | tt rsel=1 | -58.94 | -55.009 | met on the schematic |
| Whole filter from enable, gain of a tone at a fifth of the cutoff | at least -1, at most 1 | -0.21449 | dB | ss_cold rsel=1 | -0.21449 | 0.016135 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff | at most -40 | -55.009 | dB | tt rsel=1 | -62.591 | -55.009 | met on the schematic |
| -3 dB cutoff on the 20 kHz range, before trim | at least 15000, at most 25000 | 15795 | Hz | ss_cold rsel=1 | 15795 | 24034 | met on the schematic |
| -3 dB cutoff on the 2 kHz range, before trim | at least 1500, at most 2500 | 1609.8 | Hz | ss_cold rsel=0 | 1609.8 | 2251.6 | met on the schematic |
| DC gain on the 20 kHz range | at least -0.5, at most 0.5 | -0.0083704 | dB | ff_hot rsel=1 | -0.0083704 | 0.0022993 | met on the schematic |
| DC gain on the 2 kHz range | at least -0.5, at most 0.5 | -0.011517 | dB | ff_hot rsel=0 | -0.011517 | -0.0035242 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range | at most -40 | -46.806 | dBc | ss_cold rsel=1 | -49.404 | -46.806 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range (stretch) | at most -50 | -46.806 | dBc | ss_cold rsel=1 | -49.404 | -46.806 | missed on the schematic (stretch) |
| Output noise from .noise, 10 Hz to 200 kHz, 20 kHz range | at most 150 | 139.58 | uV | ff_hot rsel=1 | 119.5 | 139.58 | met on the schematic |
| Output noise from .noise, 10 Hz to 20 kHz, 2 kHz range | at most 300 | 82.674 | uV | ff_hot rsel=0 | 76.774 | 82.674 | met on the schematic |
| Power at typical, 1.8 V, 20 kHz range, reference current included | at most 60 | 39.639 | uW | tt rsel=1 | 39.639 | 39.639 | met on the schematic |
| Phase margin of every common-mode loop | at least 50 | 55.85 | deg | ff_hot rsel=0 | 55.85 | 91.13 | met on the schematic |
| Phase margin of every source-follower loop | at least 50 | 65.24 | deg | ff_hot rsel=0 | 65.24 | 77.62 | met on the schematic |
| Phase margin of the tuning loop | at least 50 | 74.72 | deg | ff_hot rsel=0 | 74.72 | 79.67 | met on the schematic |
| Output common mode, distance from its final value 200 us after enable | at most 10 | 4.639 | mV | tt rsel=0 | 0.122 | 4.639 | met on the schematic |
| Input-referred offset, sigma of a fixed-seed mismatch run, before trim | at most 3 | 3.133 | mV | tt rsel=0, sigma of 30 samples | 2.0663 | 3.133 | missed on the schematic |
| Supply rejection at 1 kHz, differential output (stretch) | at least 40 | 117.86 | dB | ss_cold rsel=1 | 117.86 | 131.93 | met on the schematic (stretch) |
| Model cutoff against the transistors' cutoff | at most 3 |  | % |  |  |  | not measured |
| Passband peaking above the DC gain: the response must stay maximally flat | at most 0.3 | 0.21236 | dB | ff_hot rsel=1 | 0 | 0.21236 | met on the schematic |
| Output common mode, distance from its final value 200 us after a range change while running | at most 10 | 0.378 | mV | ff_hot rsel=1 | 0.003 | 0.378 | met on the schematic |
| vc2 - vc1, distance from its final value 200 us after a range change while running | at most 5 | 0.041249 | % | ff_hot rsel=1 | 0.0024289 | 0.041249 | met on the schematic |
| Output common mode, distance from its final value 200 us after a supply ramp with en tied to vdd | at most 10 | 0.293 | mV | ff_hot rsel=0 | 0.027 | 0.293 | met on the schematic |
| Output common mode, distance from its final value 200 us after a 10 us supply dip to 1.0 V | at most 10 | 0.057 | mV | ff_hot rsel=0 | 0 | 0.057 | met on the schematic |
| Lowest vc2 - vc1 through the supply ramp and the dip | at least 20 | 46.067 | mV | ss_cold rsel=1 | 46.067 | 89.712 | met on the schematic |
| Highest gain from ten times the cutoff to 1 MHz, against the DC gain (stretch) | at most -40 | -55.342 | dB | tt rsel=1 | -63.337 | -55.342 | met on the schematic (stretch) |
| Supply rejection at 1 kHz, differential output, on each mismatch sample (stretch) | at least 40 | 63.079 | dB | tt rsel=0 sample 6 | 63.079 | 98.99 | met on the schematic (stretch) |

gm_cell (signoff run signoff/gm_cell.toml, same CI run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of one extracted gm_cell's output current, 300 mVpp differential input at 4 kHz | at most -40 | -49.846 | dBc | ff_hot rsel=0 | -52.343 | -49.846 | met |
| THD of one extracted gm_cell's output current, 300 mVpp differential input at 4 kHz (stretch) | at most -50 | -49.846 | dBc | ff_hot rsel=0 | -52.343 | -49.846 | missed (stretch) |
