darter-quad datasheet
=====================

Third-order Gm-C Butterworth low-pass, fully differential, on SKY130 (sky130A, 1.8 V devices).
Two ranges, 20 kHz and 2 kHz, chosen by one pin. Made for the anti-aliasing stage of a vibration
channel, ahead of its ADC, in place of an off-chip RC network and an active-RC stage.

Every figure below names the run that made it and says where it comes from:

- *extracted*: transistor simulation with gm_cell drawn and extracted (capacitance only) in all
  nine places, and bias_gen, tuning, cmfb and node_cap from their schematics;
- *schematic*: transistor simulation with every block from its schematic;
- *model*: the numpy and scipy model of model/, with its parameters from block simulations at
  the same corner (``make model-parameters``).

The corners are those of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
resistor sheet and capacitance) and ff_hot (ff, 1.98 V, 85 C, low sheet and capacitance). The
res_xhigh_po temperature coefficient that ngspice drops is restored at every corner through
xhigh_tc.

Block diagram
-------------

::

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

Each G is one gm_cell: four nfet_01v8 devices in triode, cross-coupled, with two source-follower
loops that hold their drains equal, so that G = K (vc2 - vc1) ("New CMOS Fully-Differential
Transconductor and Application to a Fully-Differential Gm-C Filter", section II). The input 2G
is two cells in parallel. The tuning loop sets vc2 - vc1 so that a replica cell's G equals the
conductance of a res_xhigh_po reference, and the tuning current that bias_gen feeds it is shaped
to cancel the resistor's temperature coefficient. Each node has its own common-mode loop
(cmfb, an nfet_01v8 differential-difference pair). node_cap holds the node's MIM and nfet gate
capacitance, with a switched share that the 2 kHz range adds.

Pins
----

==========  =========  ========================================================================
pin         direction  function, range and load
==========  =========  ========================================================================
vdd, vss    supply     1.62 to 1.98 V
inp, inn    input      differential signal, common mode at vcm (about 1.0 V); loads the source
                       with the gates and phase-lead capacitors of the two input cells; at
                       most 300 mVpp differential for the THD rows
outp, outn  output     differential signal, common mode at vcm; drives at most 1 pF per side
                       of gate load (the benches load it so); no resistive load: the output is
                       the node of a Gm-C ladder, whose source impedance at DC is 1/G of the
                       termination cell (0.64 Mohm on the 20 kHz range, 1.6 Mohm on the
                       2 kHz range, tt, from G in doc/budget.rst)
ibias       input      1 uA reference current into the pin, sunk by the block; its error moves
                       the cutoff (Operating conditions)
en          input      high (vdd) runs the filter; low turns every branch off and pulls the
                       nodes to vss
rsel        input      high (vdd) selects the 20 kHz range, low (vss) the 2 kHz range; may
                       change while the filter runs
vcm         output     common-mode reference for the stages around the filter, gate loads only
==========  =========  ========================================================================

Operating conditions
--------------------

- Supply 1.62 to 1.98 V, temperature -40 to 85 C.
- ibias 1 uA. The cutoff moves with ibias as well as with the on-chip res_xhigh_po reference,
  because most of the tuning current of bias_gen is a copy of ibias (46 of 78 nA at typical, the
  rest PTAT; cells/bias_gen.spice). The cutoff windows hold with ibias at 1 uA, where every
  bench of the project holds it. A run outside them with ibias 20% high put the 20 kHz range's
  cutoff above its window at ff_hot, so that fails. ibias also sets the currents, and the tuning
  current's temperature shaping assumes that it is flat.
- Load 1 pF per side at outp and outn. The benches drive inp and inn from ideal sources at vcm.

Signal range
------------

THD of the differential output on the extracted gm_cell (``make thd-sweeps``,
runs/thd_sweeps.txt; worst of tt, ss_cold and ff_hot):

==============  ================  =========  =========  =========  =========  =========
range           tone              100 mVpp   300 mVpp   400 mVpp   500 mVpp   600 mVpp
==============  ================  =========  =========  =========  =========  =========
20 kHz          4 kHz (fc/5)      -67.2      -47.1      -35.8      -19.0      -16.1
2 kHz           400 Hz (fc/5)     -79.6      -53.7      -22.3      -15.9      -17.5
==============  ================  =========  =========  =========  =========  =========

At 300 mVpp, THD is -63.3 dBc or better at a twentieth of the cutoff on both ranges, and
-36.2 dBc (20 kHz range) and -40.1 dBc (2 kHz range) at half the cutoff. Use the filter at
300 mVpp differential output or less: above it THD falls off a cliff, since a cell's class-A
shunt and mirror can steer no more signal current than they stand at (design notes, "Full scale
below 400 mVpp", an estimate). The margins row shows the same limit at DC: with the nodes at
vcm +/-0.12 V the low side of a cell turns off (doc/budget.rst). The stretch row asks for
-50 dBc at 300 mVpp and 4 kHz, and is missed at ss_cold.

Results
-------

Every figure below is *extracted*, from the sign-off run recorded in runs/signoff_table.md
(``.ci/run`` on commit 0db9ecd: ``signoff run signoff/darter_quad.toml`` and ``signoff run
signoff/gm_cell.toml``), except the model row, which sets the *model* against the extracted
ac bench. Corners are tt, ss_cold and ff_hot on both ranges unless a row says otherwise. The
rows marked "listed" stand in signoff/pending with their analysis.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 20 10

   * - row
     - limit
     - tt, 20 kHz
     - tt, 2 kHz
     - worst (corner, range)
     - status
   * - Gain of a tone at fc/5, from enable (typical and every corner)
     - -1 to 1 dB
     - -0.01 dB
     - -0.04 dB
     - -0.20 dB (ss_cold, 20 kHz)
     - met
   * - Gain of a tone at 10 fc, from enable (typical and every corner)
     - at most -40 dB
     - -54.9 dB
     - -59.4 dB
     - -54.9 dB (tt, 20 kHz)
     - met
   * - -3 dB cutoff, 20 kHz range
     - 15 to 25 kHz
     - 19.69 kHz
     - \-
     - 15.82 kHz (ss_cold), 23.97 kHz (ff_hot)
     - met
   * - -3 dB cutoff, 2 kHz range
     - 1.5 to 2.5 kHz
     - \-
     - 1949 Hz
     - 1620 Hz (ss_cold), 2272 Hz (ff_hot)
     - met
   * - DC gain
     - -0.5 to 0.5 dB
     - -0.002 dB
     - -0.004 dB
     - -0.012 dB (ff_hot, 2 kHz)
     - met
   * - Passband peaking
     - at most 0.3 dB
     - 0.002 dB
     - 0 dB
     - 0.19 dB (ff_hot, 20 kHz)
     - met
   * - THD, 300 mVpp differential output, 4 kHz, 20 kHz range
     - at most -40 dBc
     - -49.5 dBc
     - \-
     - -47.1 dBc (ss_cold)
     - met
   * - THD, as above (stretch)
     - at most -50 dBc
     - -49.5 dBc
     - \-
     - -47.1 dBc (ss_cold)
     - missed
   * - Output noise, 10 Hz to 200 kHz, 20 kHz range
     - at most 150 uV
     - 127.6 uV
     - \-
     - 139.4 uV (ff_hot)
     - met
   * - Output noise, 10 Hz to 20 kHz, 2 kHz range
     - at most 300 uV
     - \-
     - 77.2 uV
     - 81.4 uV (ff_hot)
     - met
   * - Power, 1.8 V, 20 kHz range, reference current included
     - at most 60 uW
     - 39.8 uW
     - \-
     - tt only
     - met
   * - Phase margin of every common-mode loop
     - at least 50 deg
     - 59.9 deg
     - 65.9 deg
     - 58.9 deg (ss_cold, 20 kHz)
     - met
   * - Phase margin of every source-follower loop
     - at least 50 deg
     - 72.3 deg
     - 69.0 deg
     - 67.9 deg (ff_hot, 2 kHz)
     - met
   * - Phase margin of the tuning loop
     - at least 50 deg
     - 75.7 deg
     - 73.2 deg
     - 73.15 deg (ff_hot, 2 kHz)
     - met
   * - Output common mode 200 us after enable
     - at most 10 mV
     - 0.46 mV
     - 3.61 mV
     - 3.61 mV (tt, 2 kHz)
     - met
   * - vc2 - vc1 200 us after enable from discharged nodes
     - at most 5%
     - 0.09%
     - 0.74%
     - 3.27% (ss_cold, 2 kHz)
     - met
   * - Input-referred offset, sigma of 30 mismatch samples
     - at most 3 mV
     - 2.37 mV
     - 3.68 mV
     - tt only
     - missed, listed
   * - Output common mode 200 us after a range change
     - at most 10 mV
     - 0.026 mV
     - 0.006 mV
     - 0.33 mV (ff_hot, from 20 kHz)
     - met
   * - vc2 - vc1 200 us after a range change
     - at most 5%
     - 0.009%
     - 0.005%
     - 0.035% (ff_hot, from 20 kHz)
     - met
   * - Output common mode 200 us after a supply ramp with en tied to vdd
     - at most 10 mV
     - 0.022 mV
     - 0.78 mV
     - 0.78 mV (tt, 2 kHz)
     - met
   * - Output common mode 200 us after a 10 us dip to 1.0 V
     - at most 10 mV
     - 0.001 mV
     - 0.003 mV
     - 0.015 mV (ff_hot, 2 kHz)
     - met
   * - Lowest vc2 - vc1 through the ramp and the dip
     - at least 20 mV
     - 67.7 mV
     - 71.8 mV
     - 42.7 mV (ss_cold, 20 kHz)
     - met
   * - Saturation margin of every source, mirror, cascode and follower, nodes at vcm +/-0.12 V
     - at least 50 mV
     - -39.1 mV
     - -39.3 mV
     - -82.0 mV (ff_hot, 20 kHz)
     - missed, listed
   * - Model cutoff against the ac bench (model)
     - at most 3%
     - 1.06%
     - 0.18%
     - 1.34% (ff_hot, 20 kHz)
     - met
   * - Supply rejection at 1 kHz (stretch)
     - at least 40 dB
     - 118.3 dB
     - \-
     - 117.9 dB (ss_cold)
     - met
   * - Supply rejection at 1 kHz on each of 30 mismatch samples (stretch)
     - at least 40 dB
     - \-
     - \-
     - 59.0 dB (tt, 2 kHz)
     - met
   * - Highest gain from 10 fc to 1 MHz (stretch)
     - at most -40 dB
     - -55.3 dB
     - -59.9 dB
     - -55.3 dB (tt, 20 kHz)
     - met
   * - THD of one gm_cell, 300 mVpp differential input, 4 kHz (gm_cell alone)
     - at most -40 dBc
     - -52.4 dBc
     - -43.2 dBc
     - -42.2 dBc (ss_cold, 2 kHz)
     - met
   * - THD of one gm_cell, as above (stretch)
     - at most -50 dBc
     - -52.4 dBc
     - -43.2 dBc
     - -42.2 dBc (ss_cold, 2 kHz)
     - missed

Start-up and range change
-------------------------

- Enable: with en low every branch is off and the nodes sit at vss. When en rises, a class-AB
  start-up source of each cmfb charges its node (at least 2 uA per side while the node is more
  than about 100 mV below vcm), the tuning loop brings vc2 - vc1 up from its start-up clamp,
  and a unity-gain buffer in bias_gen drives vbcp, the gate line of every follower load and
  cascode. The start-up bench enables from discharged nodes, the en-low operating point. From
  there the output common mode is within 10 mV of its final value 200 us after enable at
  every corner (row cm_settle), and vc2 - vc1 is within 3.3% of its final value 200 us after
  enable at every corner, the most at ss_cold on the 2 kHz range (row enable_tuning, extracted
  gm_cell, runs/enable_tuning.txt attempt 3).
- Enable after the filter has run: en taken low, even for milliseconds, does not bring the
  cells' follower and drain nodes back to where the en-low operating point puts them. In runs
  outside the project's benches, an enable after a run left vc2 - vc1 more than 5% from its
  final value 200 us after en returned at ss_cold on the 2 kHz range, so that fails; it came
  within 5% shortly after. No bench of the project enables after a run.
- Supply ramp with en tied to vdd, and a 10 us dip to 1.0 V: the start-up clamp in tune_amp keeps
  vc2 - vc1 positive, and the common mode settles within 10 mV by 200 us (rows supply_ramp_cm,
  supply_dip_cm, supply_tuning).
- Range change while running: rsel may be stepped either way with the filter running. The
  switched node capacitance has its bottom plate pulled to vss by an nfet driven from the full
  supply. 200 us after a step the output common mode is within 10 mV of its final value and
  vc2 - vc1 within 5% (rows range_cm and range_tuning). vbcp settles within 22 to 41 us of a
  step, vbnr and vbf within 46 to 93 us (doc/budget.rst, runs/range_change_attempts.txt).

Area
----

The drawn gm_cell (quad in common centroid with dummies, followers, shunts and mirrors
interdigitated, output mirrors, cascodes, sinks, range switches and the two phase-lead MIM
capacitors) covers 20,175 um2 (layout/gm_cell.py, runs/follower_attempts.txt). The filter holds
ten of them (nine in the ladder and the replica). The other blocks are not drawn, so there is no
figure for the whole filter's area.

.. image:: gm_cell_layout.png
   :alt: gm_cell layout

The model
---------

model/ holds the ladder with C, 2C, C on its three nodes, G for each cell and 2G at the input.
Each cell adds its output conductance, its follower-loop pole with the phase-lead zero, a cubic
term (i = G v (1 - a3 v^2)), an input offset and an input noise density (white and flicker). The
model bench (``model`` in signoff/darter_quad.toml) takes these from simulations of one extracted
gm_cell under the filter's own bias and tuning at the same corner: G and a3 from a DC sweep, the
output conductance and the pole from an ac run, each node's capacitance from the netlist, the
noise from .noise, and the offset from 30 mismatch samples of the cell. Nothing is fitted to
the filter's own outputs. The row model_cutoff holds the model's cutoff to the ac bench's within
3% at every corner on both ranges.

Model against transistors (runs/model_parameters.txt, runs/response_corners.txt,
runs/noise_density.txt, runs/thd_sweeps.txt, runs/cutoff_temperature.txt):

- Cutoff: within 0.07 to 1.34% of the ac bench at every corner on both ranges (row model_cutoff),
  and the response within 0.21 dB of it up to twice the cutoff. On the 20 kHz range it reads up to
  1.8 dB low at ten times the cutoff, since it leaves out the cell's further poles.
- Noise: 136.5 uV against 127.7 uV on the 20 kHz range and 79.7 against 77.3 uV on the 2 kHz
  range at tt. Each cell carries one cell's input noise density, white and flicker, read by
  .noise in the cell bench.
- Offset: 2.36 and 3.57 mV at tt (20 and 2 kHz ranges) against the offset row's 2.37 and
  3.68 mV (runs/signoff_table.md). The model adds 30 mismatch samples of one cell as
  independent currents into the nodes. Each 30-sample sigma spreads about 13%, and the model
  reads 0.4% and 3% low. The expected sigma from each device's sensitivity and its kit
  sigma is 3.18 mV on the 2 kHz range (schematic, runs/offset_sensitivity.txt), so the model is
  about 12% high there, and the row's fixed seeds read 16% high.
- THD: the model holds only each cell's input-side cubic term. At 300 mVpp and 4 kHz on the
  20 kHz range it reads -52.1 to -63.8 dBc where the transistors read -47.1 to -49.6 dBc, and it
  does not show the cliff above 400 mVpp (see "Signal range"). Its THD curves give the small
  signal trend, not the level at full scale.
- Temperature: with the resistor's coefficient restored, the model's cutoff moves by +1.12% and
  +3.03% from -40 to 85 C (2 and 20 kHz ranges), against +1.17% and +2.69% from the ac bench.

Plots
-----

Each plot is written by the make target named under it, which records its runs in runs/.

.. image:: response_corners.png
   :alt: response on both ranges at tt, ss_cold and ff_hot

Response on both ranges at the three corners: the ac bench with the extracted gm_cell (solid)
and the model (dashed); ``make response-corners``, runs/response_corners.txt.

.. image:: thd_amplitude.png
   :alt: THD against differential output amplitude

THD against the differential output amplitude at 4 kHz (20 kHz range) and 400 Hz (2 kHz range):
the thd bench with the extracted gm_cell (points) and the model (lines); ``make thd-sweeps``,
runs/thd_sweeps.txt. THD against the tone frequency is in thd_frequency.png beside it.

.. image:: noise_density.png
   :alt: output noise density at tt

Differential output noise density at tt from 10 Hz to 1 MHz: .noise with the extracted
gm_cell (solid) and the model (dashed); ``make noise-density``, runs/noise_density.txt.

.. image:: cutoff_temperature.png
   :alt: cutoff against temperature

Cutoff from -40 to 85 C at tt and 1.8 V, with the resistor's temperature coefficient restored
(xhigh_tc) and held at 1, and the model at three temperatures; ``make cutoff-temperature``,
runs/cutoff_temperature.txt.

Not yet done
------------

- Only gm_cell is drawn. bias_gen, tuning (tune_amp and its replica), cmfb, node_cap, the
  ladder's wiring and the pads are schematic, with estimated wire loads.
- The stretch rows thd_stretch and cell_thd_stretch are missed (signoff/pending).
- The margins row misses: with the nodes at vcm +/-0.12 V (480 mVpp differential) one side
  of a cell runs out of current and its follower load and output cascode leave saturation
  (doc/budget.rst, "Headroom at 1.62 V and -40 C"; runs/headroom_attempts.txt). It is listed
  in signoff/pending.
- The offset row misses on the 2 kHz range (3.68 mV on the fixed seeds, 3.18 mV expected,
  runs/offset_sensitivity.txt). It needs larger quad, shunt and mirror devices, and so a new
  drawing of gm_cell. It is listed in signoff/pending.
- vbnr and vbf are not buffered and settle outside the 50 us bias-line budget, though the
  range-change rows hold.
- A cutoff trim and a chopped sensor interface ahead of the filter are not part of this IP.
