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

RESULTS_TABLE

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

The project needs ngspice (45), the sky130A PDK under `PDK_ROOT`, python3 with numpy and pytest,
and the sign-off command `signoff`, which is installed on the design machines and is required.
Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
met everything except the items in `signoff/pending`.

Run the filter at typical and write its frequency response to `doc/frequency_response.png`
(the plot needs matplotlib):

    make demo

Run the tests (unit tests, then `signoff run` on every configuration in `signoff/`):

    make test

The characterisation runs of the design review are make targets that write to `runs/`
(`make characterise` runs them all).

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block; tuning and darter_quad hold instances only |
| benches/ | ngspice decks, one per bench of the sign-off configuration, and the loop probe |
| signoff/ | the configuration, the locked limits and the list of open items |
| characterise/ | decks and configuration of the characterisation runs |
| runs/ | recorded characterisation and sign-off figures, each with the command that made it |
| doc/ | design review table, design notes and plots |
| tests/ | unit tests of the loop probe and their test decks |
