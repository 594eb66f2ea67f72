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
| gain of a tone at fc/5, from enable | -1 to 1 dB | -0.01 dB | -0.03 dB | -0.21 dB (ss_cold, 20 kHz) | met |
| gain of a tone at 10 fc, from enable | at most -40 dB | -55.0 dB | -58.9 dB | -55.0 dB (tt, 20 kHz) | met |
| -3 dB cutoff | 15 to 25 kHz, 1.5 to 2.5 kHz | 19.69 kHz | 1934 Hz | 15.79 and 24.04 kHz, 1610 and 2252 Hz (ss_cold, ff_hot) | met |
| DC gain | -0.5 to 0.5 dB | -0.002 dB | -0.004 dB | -0.012 dB (ff_hot, 2 kHz) | met |
| passband peaking | at most 0.3 dB | 0 dB | 0 dB | 0.21 dB (ff_hot, 20 kHz) | met |
| THD, 300 mVpp out, 4 kHz | at most -40 dBc (stretch -50) | -49.4 dBc | | -46.8 dBc (ss_cold) | met, stretch missed |
| output noise (.noise) | 150 uV, 300 uV | 128 uV | 79 uV | 140 uV (ff_hot, 20 kHz) | met |
| power, reference included | at most 60 uW | 39.7 uW | | tt only | met |
| follower-loop phase margin | at least 50 deg | 72.3 deg | 65.8 deg | 65.3 deg (ff_hot, 2 kHz) | met |
| tuning-loop phase margin | at least 50 deg | 75.4 deg | 75.1 deg | 74.7 deg (ff_hot, 2 kHz) | met |
| common-mode loop phase margin | at least 50 deg | 59.8 deg | 62.2 deg | 56.0 deg (ff_hot, 2 kHz) | met |
| output common mode 200 us after enable | at most 10 mV | 0.47 mV | 4.7 mV | 4.7 mV (tt, 2 kHz) | met |
| input offset, sigma of 30 samples | at most 3 mV | 2.07 mV | 3.13 mV | tt only | open (2 kHz) |
| range change while running, common mode and vc2 - vc1 at 200 us | 10 mV, 5% | 0.31 mV, 0.037% | 0.004 mV, 0.004% | 0.31 mV, 0.037% (tt, 20 to 2 kHz) | met |
| supply ramp and 10 us dip to 1.0 V, common mode at 200 us | at most 10 mV | 0.02 mV | 0.29 mV | 0.29 mV (tt, 2 kHz) | met |
| lowest vc2 - vc1 through ramp and dip | at least 20 mV | 67.7 mV | 73.4 mV | 42.8 mV (ss_cold, 20 kHz) | met |
| supply rejection at 1 kHz, on 30 mismatch samples (stretch) | at least 40 dB | | | 63.0 dB (tt, 2 kHz) | met |
| stopband, highest gain from 10 fc to 1 MHz (stretch) | at most -40 dB | -55.3 dB | -59.8 dB | -55.3 dB (tt, 20 kHz) | met |
| THD of one extracted gm_cell, 300 mVpp in, 4 kHz | at most -40 dBc (stretch -50) | -52.3 dBc | -50.4 dBc | -49.8 dBc (ff_hot, 2 kHz) | met, stretch missed |
| area of the drawn gm_cell | | 20,175 um2 | | | |

![Frequency response at tt](doc/frequency_response.png)

The plot is made by `make demo` (ac bench, extracted gm_cell, tt).

![Layout of gm_cell](doc/gm_cell_layout.png)

Notes on the table:

- The sign-off table gives the worst corner of each row, and the tt columns come from the
  same run's values (build/signoff/darter_quad/spec/values.csv). Where a row has several loops,
  the tt column gives the lowest margin.
- The offset row on the 2 kHz range sits at its limit. Two 30-sample estimates of the same cell
  design read 2.88 and 3.13 mV, and the later one is the sign-off figure
  (runs/offset_draws.txt). It is listed in signoff/pending.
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
| ibias | input | 1 uA reference current, sunk by the block |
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

Run the tests (unit tests of the loop probe, then `signoff run` on every configuration in
`signoff/`):

    make test

`signoff/darter_quad.toml` judges the filter with the extracted gm_cell in all nine places, and
`signoff/gm_cell.toml` judges the drawn cell alone (DRC, LVS, extraction and its THD row).
`make layout` writes build/gds/gm_cell.gds and `make layout-png` the layout picture. The
characterisation runs are make targets that write to `runs/`: `make characterise` runs the xi,
saturation-margin, switch, cell-offset and node-tally runs.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; tuning and darter_quad hold instances only |
| benches/ | ngspice decks, one per bench of the sign-off configuration, the loop probe and the saturation-margin bench |
| signoff/ | the configuration, the locked limits and the list of open items |
| characterise/ | decks and configuration of the characterisation runs |
| runs/ | recorded characterisation and sign-off figures, each with the command that made it |
| doc/ | design review table, design notes, cutoff and follower-loop budget (budget.rst), plots |
| layout/ | the klayout.db script that draws gm_cell, and the script of its picture |
| tests/ | unit tests of the loop probe, their test decks and the planted faults |
