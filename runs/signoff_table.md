Written by `signoff run signoff/darter_quad.toml` (signoff 1.6c) inside `.ci/run` on a clean clone, 2026-12-24, commit e607e18; schematic netlists, 1138 s on 8 cores. Copied from build/signoff/darter_quad/spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole filter from enable, gain of a tone at a fifth of the cutoff, typical | at least -1, at most 1 | -0.082609 | dB | tt rsel=1 | -0.082609 | -0.042367 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff, typical | at most -40 | -48.1 | dB | tt rsel=1 | -59.081 | -48.1 | met on the schematic |
| Whole filter from enable, gain of a tone at a fifth of the cutoff | at least -1, at most 1 | -0.20924 | dB | ss_cold rsel=1 | -0.20924 | -0.042367 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff | at most -40 | -44.809 | dB | ff_hot rsel=1 | -67.561 | -44.809 | met on the schematic |
| -3 dB cutoff on the 20 kHz range, before trim | at least 15000, at most 25000 | 32037 | Hz | ff_hot rsel=1 | 12215 | 32037 | missed on the schematic |
| -3 dB cutoff on the 2 kHz range, before trim | at least 1500, at most 2500 | 2855.5 | Hz | ff_hot rsel=0 | 1306.4 | 2855.5 | missed on the schematic |
| DC gain on the 20 kHz range | at least -0.5, at most 0.5 | -0.0075405 | dB | ff_hot rsel=1 | -0.0075405 | -0.0066833 | met on the schematic |
| DC gain on the 2 kHz range | at least -0.5, at most 0.5 | -0.016357 | dB | ff_hot rsel=0 | -0.016357 | -0.0099067 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range | at most -40 | -50.998 | dBc | ff_hot rsel=1 | -65.209 | -50.998 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range (stretch) | at most -50 | -50.998 | dBc | ff_hot rsel=1 | -65.209 | -50.998 | met on the schematic (stretch) |
| Output noise from .noise, 10 Hz to 200 kHz, 20 kHz range | at most 150 | 177.62 | uV | ss_cold rsel=1 | 157.88 | 177.62 | missed on the schematic |
| Output noise from .noise, 10 Hz to 20 kHz, 2 kHz range | at most 300 | 110.73 | uV | ss_cold rsel=0 | 85.188 | 110.73 | met on the schematic |
| Power at typical, 1.8 V, 20 kHz range, reference current included | at most 60 | 30.932 | uW | tt rsel=1 | 30.932 | 30.932 | met on the schematic |
| Phase margin of every common-mode loop | at least 50 |  | deg |  |  |  | not measured |
| Phase margin of every source-follower loop | at least 50 | 48.04 | deg | ss_cold rsel=0 | 48.04 | 68.79 | missed on the schematic |
| Phase margin of the tuning loop | at least 50 |  | deg |  |  |  | not measured |
| Output common mode, distance from its final value 200 us after enable | at most 10 | 10.264 | mV | tt rsel=1 | 0.115 | 10.264 | missed on the schematic |
| Input-referred offset, sigma of a fixed-seed mismatch run, before trim | at most 3 | 5.5911 | mV | tt rsel=0, sigma of 30 samples | 3.9781 | 5.5911 | missed on the schematic |
| Supply rejection at 1 kHz, differential output (stretch) | at least 40 | 207.05 | dB | ss_cold rsel=1 | 207.05 | 226.54 | met on the schematic (stretch) |
| Model cutoff against the transistors' cutoff | at most 3 |  | % |  |  |  | not measured |
| Passband peaking above the DC gain: the response must stay maximally flat | at most 0.3 | 0.26696 | dB | ff_hot rsel=1 | 0 | 0.26696 | met on the schematic |
