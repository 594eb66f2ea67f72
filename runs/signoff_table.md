Written by `.ci/run` in a clean clone of commit a141ea8 on 2026-12-25, with ../shared beside it and an empty HOME. It exited non-zero after 52 min on 8 cores: `signoff run signoff/darter_quad.toml` ended SIGNOFF FAIL (spec 21 of 24 items, 3056 s) on the two range-change rows, and `signoff run signoff/gm_cell.toml` ended SIGNOFF PASS. Extracted gm_cell (capacitance only) in all nine places, the other blocks from their schematics. Copied from build/signoff/darter_quad/spec/table.md, where 'on the schematic' means that the other blocks have no layout. The later commits list the two range-change rows in signoff/pending and change documents and records only; CI was not run again after them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole filter from enable, gain of a tone at a fifth of the cutoff, typical | at least -1, at most 1 | -0.034236 | dB | tt rsel=0 | -0.034236 | -0.02374 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff, typical | at most -40 | -53.798 | dB | tt rsel=1 | -58.897 | -53.798 | met on the schematic |
| Whole filter from enable, gain of a tone at a fifth of the cutoff | at least -1, at most 1 | -0.27425 | dB | ss_cold rsel=1 | -0.27425 | 0.0054304 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff | at most -40 | -53.798 | dB | tt rsel=1 | -62.66 | -53.798 | met on the schematic |
| -3 dB cutoff on the 20 kHz range, before trim | at least 15000, at most 25000 | 15806 | Hz | ss_cold rsel=1 | 15806 | 23996 | met on the schematic |
| -3 dB cutoff on the 2 kHz range, before trim | at least 1500, at most 2500 | 1610.2 | Hz | ss_cold rsel=0 | 1610.2 | 2251.7 | met on the schematic |
| DC gain on the 20 kHz range | at least -0.5, at most 0.5 | -0.0082142 | dB | ff_hot rsel=1 | -0.0082142 | 0.0020018 | met on the schematic |
| DC gain on the 2 kHz range | at least -0.5, at most 0.5 | -0.01171 | dB | ff_hot rsel=0 | -0.01171 | -0.0037979 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range | at most -40 | -46.938 | dBc | ss_cold rsel=1 | -49.523 | -46.938 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range (stretch) | at most -50 | -46.938 | dBc | ss_cold rsel=1 | -49.523 | -46.938 | missed on the schematic (stretch) |
| Output noise from .noise, 10 Hz to 200 kHz, 20 kHz range | at most 150 | 139.84 | uV | ff_hot rsel=1 | 119.24 | 139.84 | met on the schematic |
| Output noise from .noise, 10 Hz to 20 kHz, 2 kHz range | at most 300 | 82.52 | uV | ff_hot rsel=0 | 76.505 | 82.52 | met on the schematic |
| Power at typical, 1.8 V, 20 kHz range, reference current included | at most 60 | 39.823 | uW | tt rsel=1 | 39.823 | 39.823 | met on the schematic |
| Phase margin of every common-mode loop | at least 50 | 57.08 | deg | ff_hot rsel=0 | 57.08 | 94.98 | met on the schematic |
| Phase margin of every source-follower loop | at least 50 | 65.4 | deg | ff_hot rsel=0 | 65.4 | 77.75 | met on the schematic |
| Phase margin of the tuning loop | at least 50 | 75.77 | deg | ff_hot rsel=0 | 75.77 | 80.65 | met on the schematic |
| Output common mode, distance from its final value 200 us after enable | at most 10 | 3.906 | mV | tt rsel=0 | 0.319 | 3.906 | met on the schematic |
| Input-referred offset, sigma of a fixed-seed mismatch run, before trim | at most 3 | 2.8799 | mV | tt rsel=0, sigma of 30 samples | 1.8056 | 2.8799 | met on the schematic |
| Supply rejection at 1 kHz, differential output (stretch) | at least 40 | 117.68 | dB | ss_cold rsel=1 | 117.68 | 132.62 | met on the schematic (stretch) |
| Model cutoff against the transistors' cutoff | at most 3 |  | % |  |  |  | not measured |
| Passband peaking above the DC gain: the response must stay maximally flat | at most 0.3 | 0.20307 | dB | ff_hot rsel=1 | 0 | 0.20307 | met on the schematic |
| Output common mode, distance from its final value 200 us after a range change while running | at most 10 | 12.295 | mV | tt rsel=1 | 0.011 | 12.295 | missed on the schematic |
| vc2 - vc1, distance from its final value 200 us after a range change while running | at most 5 | 52.081 | % | ss_cold rsel=0 | 0.66634 | 52.081 | missed on the schematic |
| Output common mode, distance from its final value 200 us after a supply ramp with en tied to vdd | at most 10 | 1.844 | mV | ss_cold rsel=1 | 0.184 | 1.844 | met on the schematic |
| Output common mode, distance from its final value 200 us after a 10 us supply dip to 1.0 V | at most 10 | 0.527 | mV | ss_cold rsel=0 | 0.001 | 0.527 | met on the schematic |
| Lowest vc2 - vc1 through the supply ramp and the dip | at least 20 | 24.392 | mV | ss_cold rsel=1 | 24.392 | 90.209 | met on the schematic |
| Highest gain from ten times the cutoff to 1 MHz, against the DC gain (stretch) | at most -40 | -55.308 | dB | tt rsel=1 | -63.341 | -55.308 | met on the schematic (stretch) |
| Supply rejection at 1 kHz, differential output, on each mismatch sample (stretch) | at least 40 | 56.641 | dB | tt rsel=0 sample 19 | 56.641 | 88.554 | met on the schematic (stretch) |
