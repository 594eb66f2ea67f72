# darter-quad

darter-quad is the anti-aliasing filter of a vibration channel on SKY130. It is a fully
differential third-order Butterworth low-pass built as a Gm-C ladder, with a 20 kHz and a 2 kHz
range chosen by one pin, and it draws 40 uW at 1.8 V. Every transconductor is the
four-transistor triode quad of nfet_01v8 devices with two source-follower loops holding its drains
equal, so G = K (vc2 - vc1) ("New CMOS Fully-Differential Transconductor and Application to a
Fully-Differential Gm-C Filter", section II). A replica cell and a res_xhigh_po reference set
vc2 - vc1, and each node has its own common-mode loop.

```
             ibias  en  rsel
               |    |    |
            +--v----v----v--+        vcm
            |   bias_gen    |---------->
            +-------+-------+
                    | bias lines, vcm
   +----------------+-------------------------------+
   |  tuning: replica gm_cell + tune_amp (Rx)       |---> vc1, vc2 to every cell
   +------------------------------------------------+

 inp/inn -> [2G] -> node 1 (C) <-> [G][G] <-> node 2 (2C) <-> [G][G] <-> node 3 (C) -> outp/outn
                    [G term]                                             [G term]
                    cmfb1                 cmfb2                          cmfb3
```

## Results

The filter figures are from the sign-off run recorded in runs/signoff_table.md
(`signoff run signoff/darter_quad.toml`, corners tt, ss_cold and ff_hot). Every instance of
gm_cell is its extracted layout (capacitance only); bias_gen, tuning, cmfb and node_cap are
simulated from their schematics. The one-cell figures come from `signoff run
signoff/gm_cell.toml` (extracted cell) and `make xi` (runs/xi.txt, schematic cell).

| figure | limit | tt, 20 kHz | tt, 2 kHz | worst corner | status |
|---|---|---|---|---|---|
| gain of a tone at fc/5, from enable | -1 to 1 dB | -0.01 dB | -0.04 dB | -0.20 dB (ss_cold, 20 kHz) | met |
| gain of a tone at 10 fc, from enable | at most -40 dB | -54.9 dB | -59.4 dB | -54.9 dB (tt, 20 kHz) | met |
| -3 dB cutoff | 15 to 25 kHz, 1.5 to 2.5 kHz | 19.69 kHz | 1949 Hz | 15.82 and 23.97 kHz, 1620 and 2272 Hz (ss_cold, ff_hot) | met |
| DC gain | -0.5 to 0.5 dB | -0.002 dB | -0.004 dB | -0.012 dB (ff_hot, 2 kHz) | met |
| passband peaking | at most 0.3 dB | 0.002 dB | 0 dB | 0.19 dB (ff_hot, 20 kHz) | met |
| THD, 300 mVpp out, 4 kHz | at most -40 dBc (stretch -50) | -49.5 dBc | | -47.1 dBc (ss_cold) | met, stretch missed |
| output noise (.noise) | 150 uV, 300 uV | 128 uV | 77 uV | 139 uV (ff_hot, 20 kHz) | met |
| power, reference included | at most 60 uW | 39.8 uW | | tt only | met |
| follower-loop phase margin | at least 50 deg | 72.3 deg | 69.0 deg | 67.9 deg (ff_hot, 2 kHz) | met |
| tuning-loop phase margin | at least 50 deg | 75.7 deg | 73.2 deg | 73.15 deg (ff_hot, 2 kHz) | met |
| common-mode loop phase margin | at least 50 deg | 59.9 deg | 65.9 deg | 58.9 deg (ss_cold, 20 kHz) | met |
| output common mode 200 us after enable | at most 10 mV | 0.46 mV | 3.6 mV | 3.6 mV (tt, 2 kHz) | met |
| vc2 - vc1 200 us after enable from discharged nodes | at most 5% | 0.09% | 0.74% | 3.3% (ss_cold, 2 kHz) | met |
| input offset, sigma of 30 samples | at most 3 mV | 2.37 mV | 3.68 mV | tt only | missed (listed) |
| range change while running, common mode and vc2 - vc1 at 200 us | 10 mV, 5% | 0.026 mV, 0.009% | 0.006 mV, 0.005% | 0.33 mV and 0.035% (ff_hot, 20 to 2 kHz) | met |
| supply ramp and 10 us dip to 1.0 V, common mode at 200 us | at most 10 mV | 0.02 mV | 0.78 mV | 0.78 mV (tt, 2 kHz) | met |
| lowest vc2 - vc1 through ramp and dip | at least 20 mV | 67.7 mV | 71.8 mV | 42.7 mV (ss_cold, 20 kHz) | met |
| saturation margin, nodes at vcm +/-0.12 V | at least 50 mV | -39.1 mV | -39.3 mV | -82.0 mV (ff_hot, 20 kHz) | missed (listed) |
| model cutoff against the ac bench | at most 3% | 1.06% | 0.18% | 1.34% (ff_hot, 20 kHz) | met |
| supply rejection at 1 kHz (stretch) | at least 40 dB | 118 dB | | 118 dB (ss_cold) | met |
| supply rejection at 1 kHz, on 30 mismatch samples (stretch) | at least 40 dB | | | 59.0 dB (tt, 2 kHz) | met |
| stopband, highest gain from 10 fc to 1 MHz (stretch) | at most -40 dB | -55.3 dB | -59.9 dB | -55.3 dB (tt, 20 kHz) | met |
| THD of one extracted gm_cell, 300 mVpp in, 4 kHz | at most -40 dBc (stretch -50) | -52.4 dBc | -43.2 dBc | -42.2 dBc (ss_cold, 2 kHz) | met, stretch missed |
| area of the drawn gm_cell | | 20,175 um2 | | | |

![Frequency response at tt](doc/frequency_response.png)

The plot is made by `make demo` (ac bench, extracted gm_cell, tt).

![Layout of gm_cell](doc/gm_cell_layout.png)

Notes on the table:

- The sign-off table gives the worst corner of each row, and the tt columns come from the
  same run's values (build/signoff/darter_quad/spec/values.csv). Where a row has several loops,
  the tt column gives the lowest margin.
- The margins row (benches/margins.py) holds every node side at vcm +/-0.12 V, 480 mVpp
  differential. There the low side of a cell runs out of current, since its standing shunt
  current is about G times 0.12 V, and its follower load and output cascode leave saturation
  (doc/budget.rst, "Headroom at 1.62 V and -40 C"). A fourth more standing current meets the row
  and the stretch THD row, but costs the settling after enable on the 2 kHz range and the offset
  row (runs/headroom_attempts.txt, attempts 7 and 8). The row is listed in signoff/pending.
- vc2 - vc1 200 us after enable was 9.9% off at ss_cold on the 2 kHz range, because the tuning
  integrator's mirror started from vdd. Keep-alive sinks in tune_amp bring it to 3.3%
  (runs/enable_tuning.txt, extracted gm_cell). That holds for an enable from discharged nodes,
  where the start-up bench begins, and not after the filter has run (datasheet, start-up and
  range change).
- The offset row misses on the 2 kHz range: 3.68 mV on its 30 fixed seeds. Each device's
  sensitivity times its kit sigma puts the expected sigma at 3.18 mV on the schematic
  (runs/offset_sensitivity.txt), above the 3 mV limit. The row read 2.76 mV until the keep-alive
  devices in tune_amp gave the seeds other draws, so it was met by the draw and not by margin.
  Quad section a carries 28% of the variance, and the shunt and mirror 38%. The row is listed in
  signoff/pending.
- The resistor's temperature coefficient, which ngspice drops and the corners restore through
  xhigh_tc, is cancelled by the tuning current of bias_gen: a PTAT core over a res_xhigh_po mixed
  with copies of ibias. The cutoff then holds inside its window at every corner and at the
  crossings of characterise/crossings.toml (runs/crossings.txt, extracted gm_cell). The budget
  of passives, coefficient residue and cell term is in doc/budget.rst.
- The follower-loop probe opens each loop at the follower's drain and finds the shunt and mirror
  gates there by net and pin, since the extracted netlist numbers its devices afresh. The
  saturation-margin bench (benches/margins.py) finds each judged device of gm_cell and cmfb the
  same way, by model, gate and drain-source nets, and names it as in the schematic.
- The ac, follower, common-mode, tuning-loop, supply and one-cell benches were also run at the
  eight crossings of characterise/crossings.toml with the extracted cell (runs/crossings.txt).
  Every figure there holds its row. The lowest vc2 - vc1 in the supply dip is 35.5 mV, at
  ff_cold on the 20 kHz range.
- vbcp, the gate line of the follower loads and cascodes, is driven by a unity-gain buffer in
  bias_gen, so it settles within 22 to 41 us of a range change (runs/range_change_attempts.txt,
  doc/budget.rst).
- Every open item, with its reason, is in `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | differential signal, common mode at vcm |
| outp, outn | output | differential signal, common mode at vcm, 1 pF per side (next stage gates) |
| ibias | input | 1 uA reference current, sunk by the block; its error moves the cutoff (datasheet, operating conditions) |
| en | input | high runs the filter; low turns every branch off and pulls the nodes to vss |
| rsel | input | high selects 20 kHz, low selects 2 kHz |
| vcm | output | common-mode reference for the stages around the filter, gate loads only |

## Use

The project needs ngspice (45), the sky130A PDK under `PDK_ROOT`, KLayout's Python module, and
the sign-off command `signoff`, which is installed on the design machines and is required. Only a
run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has met
everything except the items in `signoff/pending`. Both commands below install the Python
packages they import (numpy, pytest, matplotlib, klayout) with pip first.

Draw gm_cell, run the filter at typical and write its frequency response to
`doc/frequency_response.png`:

    make demo

Run the tests (unit tests of the loop probe, the model and the sweep tools, then `signoff run`
on every configuration in `signoff/`):

    make test

`signoff/darter_quad.toml` judges the filter with the extracted gm_cell in all nine places, and
`signoff/gm_cell.toml` judges the drawn cell alone (DRC, LVS, extraction and its THD row).
`make layout` writes build/gds/gm_cell.gds and `make layout-png` the layout picture. The
characterisation runs are make targets that write to `runs/`: `make characterise` runs the xi,
saturation-margin, switch, cell-offset and node-tally runs.

The benches that start with en high take their operating point from benches/op_hints.spice, a
generated hint for every named node of the filter at each locked corner on both ranges. After a
change to a cell, `make op-hints` renews it (tools/op_hints.py, six operating points on the
extracted gm_cell, runs/op_hints.txt).

The model of the filter (model/, numpy and scipy) takes its parameters from one extracted
gm_cell and the node capacitors simulated in the filter's own bias at each corner, by the model
bench of the sign-off run. The long sweeps run outside CI and write a record to `runs/` and a
plot to `doc/`, with the model's curve beside a few transistor points:

| target | record | what it sweeps |
|---|---|---|
| `make model-parameters` | runs/model_parameters.txt | the model bench at tt, ss_cold and ff_hot; the sweeps below read its parameters |
| `make thd-sweeps` | runs/thd_sweeps.txt | THD against output amplitude (50 to 600 mVpp) and tone (1 to 10 kHz), both ranges, three corners |
| `make response-corners` | runs/response_corners.txt | frequency response at every corner, both ranges |
| `make noise-density` | runs/noise_density.txt | output noise density from 10 Hz to 1 MHz at tt, both ranges |
| `make cutoff-temperature` | runs/cutoff_temperature.txt | cutoff from -40 to 85 C, with the resistor's temperature coefficient restored and held, and the silicon estimate |

The datasheet for integrators is [doc/datasheet.rst](doc/datasheet.rst).

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; tuning and darter_quad hold instances only |
| benches/ | ngspice decks, one per bench of the sign-off configuration, the loop probe, the saturation-margin bench and the generated operating-point hints |
| signoff/ | the configuration, the locked limits and the list of open items |
| characterise/ | decks and configuration of the characterisation runs |
| runs/ | recorded characterisation and sign-off figures, each with the command that made it |
| doc/ | design review table, design notes, cutoff and follower-loop budget (budget.rst), plots |
| layout/ | the klayout.db script that draws gm_cell, and the script of its picture |
| model/ | the numpy and scipy model of the filter and its bench |
| tools/ | the plotting and sweep scripts and the hint generator behind the make targets |
| tests/ | unit tests of the loop probe, the model and the sweep tools, their test decks and the planted faults |
