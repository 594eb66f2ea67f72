# darter-quad

darter-quad is the anti-aliasing filter of a vibration channel on SKY130. It is a fully
differential third-order Butterworth low-pass built as a Gm-C ladder, with a 20 kHz and a 2 kHz
range chosen by one pin, and it draws about 31 uW at 1.8 V. Every transconductor is the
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

All figures below are from the schematic netlists (no layout is drawn yet), from the sign-off run
recorded in runs/signoff_table.md (`signoff run signoff/darter_quad.toml` in `.ci/run`, corners
tt, ss_cold and ff_hot). The one-cell figure comes from `make xi` (runs/xi.txt).

| figure | limit | tt, 20 kHz | tt, 2 kHz | worst corner | status |
|---|---|---|---|---|---|
| gain of a tone at fc/5, from enable | -1 to 1 dB | -0.08 dB | -0.04 dB | -0.21 dB (ss_cold, 20 kHz) | met |
| gain of a tone at 10 fc, from enable | at most -40 dB | -48.1 dB | -59.1 dB | -44.8 dB (ff_hot, 20 kHz) | met |
| -3 dB cutoff | 15 to 25 kHz, 1.5 to 2.5 kHz | 19.5 kHz | 1.94 kHz | 12.2 kHz (ss_cold), 32.0 kHz (ff_hot) | open |
| DC gain | -0.5 to 0.5 dB | -0.007 dB | -0.010 dB | -0.016 dB (ff_hot, 2 kHz) | met |
| passband peaking | at most 0.3 dB | 0 dB | 0 dB | 0.27 dB (ff_hot, 20 kHz) | met |
| THD, 300 mVpp out, 4 kHz | at most -40 dBc | -60.6 dBc | | -51.0 dBc (ff_hot) | met |
| output noise (.noise) | 150 uV, 300 uV | 163 uV | 96 uV | 178 uV (ss_cold, 20 kHz) | open (20 kHz) |
| power, reference included | at most 60 uW | 30.9 uW | | tt only | met |
| follower-loop phase margin | at least 50 deg | 62.5 deg | 51.7 deg | 48.0 deg (ss_cold, 2 kHz) | open |
| tuning-loop phase margin | at least 50 deg | 75.2 deg | no figure | 75.2 deg (tt, 20 kHz); no figure at ff_hot, 2 kHz | open |
| common-mode loop phase margin | at least 50 deg | no figure | no figure | 95.7 deg (ff_hot, 2 kHz only) | open |
| output common mode 200 us after enable | at most 10 mV | 10.3 mV | 3.1 mV | 10.3 mV (tt, 20 kHz) | open |
| input offset, sigma of 30 samples | at most 3 mV | 4.0 mV | 5.6 mV | tt only | open |
| supply rejection at 1 kHz (stretch) | at least 40 dB | 217 dB | | 207 dB | see note |
| noise factor xi of one cell | budget 12 | 25.5 | 25.7 | 42.9 (ss_cold, 20 kHz) | over budget |

![Frequency response at tt](doc/frequency_response.png)

The plot is made by `make demo` (ac bench, schematic, tt). On the 20 kHz range the stopband
flattens near -45 dB around 200 kHz, where the phase-lead path keeps G from rolling off above the
follower-loop pole.

Notes on the table:

- The loop probe gives no margin where the loop, opened at the named point, has a
  right-half-plane pole. That is the case for the common-mode loops at most corners and for the
  tuning loop on the 2 kHz range at tt and ff_hot (doc/design_notes.rst). These rows stay open.
- Supply rejection is read without mismatch, so the differential output only sees numerical
  residue. The figure says nothing about a real part.
- The cutoff misses at ss_cold and ff_hot come from the temperature coefficient of Rx, which the
  tuning current does not cancel yet.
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
| benches/ | ngspice decks, one per bench of the sign-off configuration, and the loop probe |
| signoff/ | the configuration, the locked limits and the list of open items |
| characterise/ | decks and configuration of the characterisation runs |
| runs/ | recorded characterisation and sign-off figures, each with the command that made it |
| doc/ | design review table, design notes and plots |
| layout/ | the klayout.db script that draws gm_cell, and the script of its picture |
| tests/ | unit tests of the loop probe, their test decks and the planted faults |
