Written by `.ci/run` in a clean clone of commit 487efdd on 2026-12-24, with ../shared beside it and an empty HOME (exit 0, 35 min on 8 cores shared with one other design run). `signoff run signoff/darter_quad.toml` ended SIGNOFF OPEN (2061 s) and `signoff run signoff/gm_cell.toml` SIGNOFF PASS (13 s, cell_thd -61.4 to -54.3 dBc). Extracted gm_cell (capacitance only) in all nine places, the other blocks from their schematics. Copied from build/signoff/darter_quad/spec/table.md, where 'on the schematic' means that the other blocks have no layout. Later commits change documents and records only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole filter from enable, gain of a tone at a fifth of the cutoff, typical | at least -1, at most 1 | -0.074472 | dB | tt rsel=1 | -0.074472 | -0.041125 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff, typical | at most -40 | -48.486 | dB | tt rsel=1 | -58.855 | -48.486 | met on the schematic |
| Whole filter from enable, gain of a tone at a fifth of the cutoff | at least -1, at most 1 | -0.16702 | dB | ss_cold rsel=1 | -0.16702 | -0.016896 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff | at most -40 | -48.199 | dB | ss_cold rsel=1 | -62.869 | -48.199 | met on the schematic |
| -3 dB cutoff on the 20 kHz range, before trim | at least 15000, at most 25000 | 15257 | Hz | ss_cold rsel=1 | 15257 | 23936 | met on the schematic |
| -3 dB cutoff on the 2 kHz range, before trim | at least 1500, at most 2500 | 1617 | Hz | ss_cold rsel=0 | 1617 | 2265.9 | met on the schematic |
| DC gain on the 20 kHz range | at least -0.5, at most 0.5 | -0.010631 | dB | ff_hot rsel=1 | -0.010631 | -0.0041929 | met on the schematic |
| DC gain on the 2 kHz range | at least -0.5, at most 0.5 | -0.021591 | dB | ff_hot rsel=0 | -0.021591 | -0.0069764 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range | at most -40 | -56.319 | dBc | ff_hot rsel=1 | -59.973 | -56.319 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range (stretch) | at most -50 | -56.319 | dBc | ff_hot rsel=1 | -59.973 | -56.319 | met on the schematic (stretch) |
| Output noise from .noise, 10 Hz to 200 kHz, 20 kHz range | at most 150 | 172.69 | uV | ff_hot rsel=1 | 153.63 | 172.69 | missed on the schematic |
| Output noise from .noise, 10 Hz to 20 kHz, 2 kHz range | at most 300 | 97.729 | uV | ff_hot rsel=0 | 95.114 | 97.729 | met on the schematic |
| Power at typical, 1.8 V, 20 kHz range, reference current included | at most 60 | 32.262 | uW | tt rsel=1 | 32.262 | 32.262 | met on the schematic |
| Phase margin of every common-mode loop | at least 50 | 66.55 | deg | tt rsel=0 | 66.55 | 86.52 | met on the schematic |
| Phase margin of every source-follower loop | at least 50 | 46.89 | deg | ss_cold rsel=0 | 46.89 | 64.79 | missed on the schematic |
| Phase margin of the tuning loop | at least 50 | 76.1 | deg | ff_hot rsel=1 | 76.1 | 77.62 | met on the schematic |
| Output common mode, distance from its final value 200 us after enable | at most 10 | 5.478 | mV | ff_hot rsel=1 | 0.02 | 5.478 | met on the schematic |
| Input-referred offset, sigma of a fixed-seed mismatch run, before trim | at most 3 | 4.9452 | mV | tt rsel=0, sigma of 30 samples | 3.2623 | 4.9452 | missed on the schematic |
| Supply rejection at 1 kHz, differential output (stretch) | at least 40 | 118.33 | dB | ss_cold rsel=1 | 118.33 | 132.73 | met on the schematic (stretch) |
| Model cutoff against the transistors' cutoff | at most 3 |  | % |  |  |  | not measured |
| Passband peaking above the DC gain: the response must stay maximally flat | at most 0.3 | 0.089818 | dB | ff_hot rsel=1 | 0 | 0.089818 | met on the schematic |
| Output common mode, distance from its final value 200 us after a range change while running | at most 10 | 0.537 | mV | ss_cold rsel=1 | 0.001 | 0.537 | met on the schematic |
| vc2 - vc1, distance from its final value 200 us after a range change while running | at most 5 | 0.03055 | % | ff_hot rsel=1 | 7.3604e-05 | 0.03055 | met on the schematic |
| Output common mode, distance from its final value 200 us after a supply ramp with en tied to vdd | at most 10 | 1.001 | mV | ss_cold rsel=0 | 0 | 1.001 | met on the schematic |
| Output common mode, distance from its final value 200 us after a 10 us supply dip to 1.0 V | at most 10 | 0.544 | mV | ss_cold rsel=0 | 0 | 0.544 | met on the schematic |
| Lowest vc2 - vc1 through the supply ramp and the dip | at least 20 | 64.6 | mV | ss_cold rsel=1 | 64.6 | 128.47 | met on the schematic |
| Highest gain from ten times the cutoff to 1 MHz, against the DC gain (stretch) | at most -40 | -48.158 | dB | ss_cold rsel=1 | -63.789 | -48.158 | met on the schematic (stretch) |
| Supply rejection at 1 kHz, differential output, on each mismatch sample (stretch) | at least 40 | 54.455 | dB | tt rsel=0 sample 18 | 54.455 | 78.187 | met on the schematic (stretch) |
