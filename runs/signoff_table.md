Written by `signoff run signoff/darter_quad.toml -j 6` on 2026-12-24, commit 40aa288 with the pending list and documents changed after it; extracted gm_cell (capacitance only) in all nine places, the other blocks from their schematics; 2038 s for the spec group on 8 cores shared with another run. Copied from build/signoff/darter_quad/spec/table.md, where 'on the schematic' means that the other blocks have no layout. The same figures came out of `.ci/run` in a clean clone of commit 44c6654 (darter_quad spec group 1884 s, whole run 1899 s; gm_cell 15 s, SIGNOFF PASS with cell_thd -61.4 to -54.4 dBc).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole filter from enable, gain of a tone at a fifth of the cutoff, typical | at least -1, at most 1 | -0.074471 | dB | tt rsel=1 | -0.074471 | -0.041124 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff, typical | at most -40 | -48.485 | dB | tt rsel=1 | -58.863 | -48.485 | met on the schematic |
| Whole filter from enable, gain of a tone at a fifth of the cutoff | at least -1, at most 1 | -0.16701 | dB | ss_cold rsel=1 | -0.16701 | -0.016895 | met on the schematic |
| Whole filter from enable, gain of a tone at ten times the cutoff | at most -40 | -48.166 | dB | ss_cold rsel=1 | -62.876 | -48.166 | met on the schematic |
| -3 dB cutoff on the 20 kHz range, before trim | at least 15000, at most 25000 | 15257 | Hz | ss_cold rsel=1 | 15257 | 23934 | met on the schematic |
| -3 dB cutoff on the 2 kHz range, before trim | at least 1500, at most 2500 | 1617 | Hz | ss_cold rsel=0 | 1617 | 2261.3 | met on the schematic |
| DC gain on the 20 kHz range | at least -0.5, at most 0.5 | -0.010631 | dB | ff_hot rsel=1 | -0.010631 | -0.004193 | met on the schematic |
| DC gain on the 2 kHz range | at least -0.5, at most 0.5 | -0.021642 | dB | ff_hot rsel=0 | -0.021642 | -0.0069764 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range | at most -40 | -56.319 | dBc | ff_hot rsel=1 | -59.973 | -56.319 | met on the schematic |
| THD at 300 mVpp differential output, 4 kHz, 20 kHz range (stretch) | at most -50 | -56.319 | dBc | ff_hot rsel=1 | -59.973 | -56.319 | met on the schematic (stretch) |
| Output noise from .noise, 10 Hz to 200 kHz, 20 kHz range | at most 150 | 172.69 | uV | ff_hot rsel=1 | 153.63 | 172.69 | missed on the schematic |
| Output noise from .noise, 10 Hz to 20 kHz, 2 kHz range | at most 300 | 97.859 | uV | ff_hot rsel=0 | 95.115 | 97.859 | met on the schematic |
| Power at typical, 1.8 V, 20 kHz range, reference current included | at most 60 | 32.262 | uW | tt rsel=1 | 32.262 | 32.262 | met on the schematic |
| Phase margin of every common-mode loop | at least 50 | 66.55 | deg | tt rsel=0 | 66.55 | 86.52 | met on the schematic |
| Phase margin of every source-follower loop | at least 50 |  | deg |  |  |  | not measured |
| Phase margin of the tuning loop | at least 50 | 76.1 | deg | ff_hot rsel=1 | 76.1 | 77.62 | met on the schematic |
| Output common mode, distance from its final value 200 us after enable | at most 10 | 5.464 | mV | ff_hot rsel=1 | 0.02 | 5.464 | met on the schematic |
| Input-referred offset, sigma of a fixed-seed mismatch run, before trim | at most 3 | 4.9453 | mV | tt rsel=0, sigma of 30 samples | 3.2623 | 4.9453 | missed on the schematic |
| Supply rejection at 1 kHz, differential output (stretch) | at least 40 | 118.18 | dB | ss_cold rsel=1 | 118.18 | 132.55 | met on the schematic (stretch) |
| Model cutoff against the transistors' cutoff | at most 3 |  | % |  |  |  | not measured |
| Passband peaking above the DC gain: the response must stay maximally flat | at most 0.3 | 0.089793 | dB | ff_hot rsel=1 | 0 | 0.089793 | met on the schematic |
| Output common mode, distance from its final value 200 us after a range change while running | at most 10 | 0.534 | mV | ss_cold rsel=1 | 0 | 0.534 | met on the schematic |
| vc2 - vc1, distance from its final value 200 us after a range change while running | at most 5 | 0.066804 | % | tt rsel=0 | 7.407e-05 | 0.066804 | met on the schematic |
| Output common mode, distance from its final value 200 us after a supply ramp with en tied to vdd | at most 10 | 1.867 | mV | ss_cold rsel=0 | 0.001 | 1.867 | met on the schematic |
| Output common mode, distance from its final value 200 us after a 10 us supply dip to 1.0 V | at most 10 | 0.626 | mV | ss_cold rsel=0 | 0 | 0.626 | met on the schematic |
| Lowest vc2 - vc1 through the supply ramp and the dip | at least 20 | 4.4409 | mV | ss_cold rsel=0 | 4.4409 | 67.666 | missed on the schematic |
| Highest gain from ten times the cutoff to 1 MHz, against the DC gain (stretch) | at most -40 | -48.158 | dB | ss_cold rsel=1 | -63.789 | -48.158 | met on the schematic (stretch) |
| Supply rejection at 1 kHz, differential output, on each mismatch sample (stretch) | at least 40 | 62.789 | dB | tt rsel=0 sample 26 | 62.789 | 106.74 | met on the schematic (stretch) |
