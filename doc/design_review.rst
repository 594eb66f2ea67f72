Design review
=============

The plan was reviewed before design work by readers who had the requirements and the plan only.
They worked concrete cases through it by hand, and each finding below changed the plan. A second
reading of the revised plan added the cases R1 to R3, and a reading of the first landed filter
added R4 to R8. The cases R9 to R14 came up while the corners were closed, and a reading of the
corners landing added R15 to R20. The last column names
the bench, row or characterisation run that covers each case, or says that its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A PMOS input pair in the common-mode loop is cut off at vcm 1.0 to 1.08 V from a 1.62 V
       supply, so no node is held.
     - high
     - nfet_01v8 differential-difference pair in cmfb; pfet_01v8_lvt for every PMOS mirror and
       shunt.
     - rows pm_cmfb and cm_settle at every corner; ``make margins`` (saturation margins of cmfb
       and the followers at ss_cold and tt, runs/margins.txt)
   * - DR2
     - With MIM alone the cutoff spreads from 0.78 to 1.32 of typical over the corners, wider
       than the 25% window.
     - high
     - About half of each node's capacitance is nfet_01v8 gate capacitance in inversion (node_cap
       and the cell gates), on both ranges.
     - rows cutoff_20k and cutoff_2k at every corner
   * - DR3
     - ngspice drops the temperature coefficient of res_xhigh_po, so CI would pass a cutoff that
       moves from 0.67 to 1.48 of typical over temperature.
     - high
     - The corners restore it through xhigh_tc on every res_xhigh_po length. The tuning current
       in bias_gen mixes a PTAT core over res_xhigh_po with ibias copies, so that G keeps the
       resistor's conductance over process while the restored coefficient is cancelled.
     - rows cutoff_20k and cutoff_2k at ss_cold and ff_hot carry xhigh_tc; tuning_shaping and
       ac at the eight crossings (runs/tuning_shaping.txt, runs/crossings.txt)
   * - DR4
     - A series range switch at the node has 150 kohm to 1.3 Mohm at ss_cold and drops the 2 kHz
       cutoff by up to 39%.
     - high
     - The switched capacitance has its top on the node and its bottom pulled to vss by an nfet
       driven from the full supply.
     - row cutoff_2k at ss_cold; ``make switch`` (switch resistance at vcm +/-0.12 V,
       runs/switch.txt)
   * - DR5
     - On the 2 kHz range the cells alone take 200 to 500 us to charge node 2 from vss.
     - high
     - Each cmfb has a class-AB start-up source of at least 2 uA per side while its node is more
       than about 100 mV below vcm.
     - row cm_settle on both ranges at every corner (startup bench, from discharged nodes)
   * - DR6
     - Offset grows as 1/(vc2 - vc1), and mirrors that carry the whole quad current give 3.6 mV
       per cell.
     - high
     - vc2 - vc1 near 200 mV on both ranges (quad width switched), quad drains between vc1 and
       vc2 so that mirrors carry only the shunt bias.
     - row offset (30 seeded samples on each range); ``make offset-sweep`` (offset and
       drain-to-input gain of one cell against vc2 - vc1, runs/offset_sweep.txt)
   * - DR7
     - A 40 um quad device has no model bin.
     - high
     - Every device longer than 20 um is a series stack.
     - every bench (a missing bin is an ngspice error)
   * - DR8
     - The first cell's noise factor was about 25, giving 169 uV against 150 uV.
     - high
     - C = 12 pF per side, followers at 0.2 uA, no drain sinks, xi budgeted device by device.
       One cell still has xi near 25, so this case is still open.
     - rows noise_20k and noise_2k; ``make xi`` (runs/xi.txt)
   * - DR9
     - One node_cap size for every node misses C : 2C : C once parasitics differ.
     - medium
     - node_cap values per node and per range from a tally of each node's own capacitance.
     - rows cutoff_20k, cutoff_2k and peaking; ``make node-tally`` (each node's capacitance and
       conductance at 1 Hz, runs/node_tally.txt)
   * - DR10
     - Uncascoded sinks on node 1 (four outputs) cost 0.35 to 0.52 dB of DC gain at ff_hot.
     - medium
     - Every cell output, mirror and sink, is cascoded.
     - rows gain_20k and gain_2k at ff_hot
   * - DR11
     - The offset row is 60 whole-filter samples, and an operating point can land with
       vc2 < vc1.
     - medium
     - Samples start from hints at every named node, generated from the operating points at
       the locked corners (benches/op_hints.spice), and a sample off its working state prints
       no offset.
     - offset bench; the wall time of every signoff run is printed in CI
   * - R1
     - A pole in every cell's follower loop makes the 20 kHz response peak while the gain,
       cutoff and stopband rows still pass.
     - high
     - Shunt and mirror sized for a pole near 150 kHz, and a phase-lead capacitor from each cell
       input to the opposite drain node cancels the rest.
     - ac bench prints peaking_db; project row peaking at every corner
   * - R2
     - With en tied to vdd there is no precharge, so a negative vc2 - vc1 could latch the
       tuning loop.
     - high
     - The start-up clamp in tune_amp keeps vc2 - vc1 positive whenever the block is powered,
       and one integrator capacitor hangs on vdd so that the integrator follows a ramp.
     - supply bench (ramp from 0 with en and rsel tied to the supply, then a 10 us dip to
       1.0 V): project row supply_tuning, lowest vc2 - vc1 at least 20 mV, at every corner on
       both ranges
   * - R3
     - Rows 1 to 6 are judged with the schematic gm_cell, not the extracted one.
     - high
     - gm_cell is drawn (layout/gm_cell.py), and its extracted netlist (capacitance only) is in
       all nine instances of every filter bench at every corner.
     - every filter row of signoff/darter_quad.toml; signoff/gm_cell.toml (drc, lvs, pex and
       cell_thd)
   * - R4
     - With the resistor's coefficient cancelled the 20 kHz range still spans 14.7 to 27.2 kHz,
       because the fixed phase-lead capacitor cancels a follower-loop pole that moves with
       process, supply and temperature.
     - high
     - The resistor's coefficient is cancelled first, by the shaped tuning current in bias_gen.
       The follower loop was then resized as one (runs/follower_attempts.txt, attempt B): its
       pole sits near 130 kHz (2 kHz range) and 180 kHz (20 kHz range), and the phase-lead
       capacitors stay. A loop with no lead capacitor lagged 2.4 to 3.2 deg at 20 kHz but kept
       as little as 21 deg of margin (step 2 there). The budget of passives, coefficient
       residue and cell term is in doc/budget.rst.
     - rows cutoff_20k and cutoff_2k at every corner; the ac bench at the crossings
       (runs/crossings.txt)
   * - R5
     - More mirror current and area make the offset worse, since a mirror's error current is
       A_VT sqrt(2 beta' I) / L.
     - high
     - Shunt and mirror are pfet_01v8 (1.9 times smaller threshold mismatch coefficient than
       the lvt device) at 116 um2 a stack, the follower load is a long stack on vbcp, and the
       output sinks have four times the area at the same W/L. One cell went from 3.5 and
       4.8 mV to 1.9 and 2.8 mV; the filter reads 1.84 and 2.88 mV with the extracted cell
       (runs/follower_attempts.txt). The standing shunt current was not raised, since that
       would raise the offset (THD attempt 3 there). A later sample draw read 3.13 mV on the
       2 kHz range, so that range's shunt current was lowered from 82 to 66 nA: 2.76 mV with
       the extracted cell (runs/offset_attempts.txt, attempt 2), at the cost of 6 to 9 dB of the
       one-cell THD on that range. A DC sensitivity run later put the expected sigma on the
       2 kHz range at 3.18 mV (runs/offset_sensitivity.txt), and once tune_amp gained devices
       the fixed seeds read 3.68 mV, so the row misses again.
     - row offset on both ranges (missed, signoff/pending); ``make offset-sweep``
       (runs/offset_sweep.txt)
   * - R6
     - Range change 20 kHz to 2 kHz while running: the floating bottom plates share their charge
       with the nodes when they are grounded.
     - medium
     - No keeper was needed: the cmfb start-up sources restore the nodes within about 15 us.
       The range-change rows were met before the follower redesign and missed after it, from
       the slow vbcp line of R15, which is now buffered (runs/range_change_attempts.txt).
     - project rows range_cm and range_tuning (range_change bench) at every corner, both
       directions
   * - R7
     - Range change 2 kHz to 20 kHz: grounding the far plate of the switched integrator
       capacitor in tune_amp drops vc2 onto its clamp.
     - medium
     - The integrator capacitance is fixed and the loop gain steps with the range through the
       integrator's input copies. The step of vi at the range change fell from -356 mV to
       -23 mV at tt (runs/tuning_loop.txt).
     - project rows range_cm and range_tuning at every corner, both directions
   * - R8
     - The noise budget of xi = 12 is below what the quad alone gives (about 7 at tt, 9.5 at
       ss_cold).
     - medium
     - The follower's and its load's shares of xi fell from 7.9 and 5.8 to 4.0 and 2.4, with
       the follower at 0.25 uA and its load on vbcp. One cell's xi is 17.7 at 10 kHz, and the
       filter reads 141 uV worst (ff_hot, extracted cell; runs/follower_attempts.txt).
     - row noise_20k at every corner; ``make xi`` (runs/xi.txt)
   * - R9
     - Opened at cmc, each common-mode loop has a right-half-plane pole, because the termination
       cell feeds its own input common mode back positively; the probe can give no margin.
     - high
     - The loop is opened at the node itself, in common mode, between the cell outputs and
       everything that senses the node. The termination cell's feedback is then inside the
       measured loop gain and the opened circuit is stable.
     - row pm_cmfb (cmfb_loop bench) at every corner on both ranges; tests of the common-mode
       probe in tests/test_loop_probe.py
   * - R10
     - Opened at vc2 on the 2 kHz range, the tuning loop has a right-half-plane pole.
     - high
     - The loop is opened at the gate of the vc2 driver (xvf), where every path back to
       the integrator lies inside the measured loop gain, so the opened circuit is stable.
     - row pm_tuning (tuning_loop bench) at every corner on both ranges
   * - R11
     - The supply start-up run stalled for 40 CPU minutes at tt, and its lowest vc2 - vc1 at
       ss_cold was +2.2 mV.
     - high
     - The stall was the simulator's: model nodes with no capacitance near 0 V (design notes).
       The bench sets 1 fF on every node and runs in CI. The +2.2 mV (later 4.4 mV) came from an
       integrator that started at vss on a ramp. With one integrator capacitor on vdd the lowest
       vc2 - vc1 was 64.6 mV at ss_cold, in the dip (runs/tuning_supply_ramp.txt). With the
       resized follower loops it fell to 24.4 mV there and missed at the crossings tt_cold and
       ff_cold. With vbcp buffered and a 13 pF vc2 hold capacitor it is above 35 mV at those
       crossings (design notes, "Tuning drained in a supply dip after the follower redesign";
       runs/range_change_attempts.txt, runs/crossings.txt).
     - project rows supply_ramp_cm, supply_dip_cm and supply_tuning at every corner on both
       ranges
   * - R12
     - Supply rejection read without mismatch shows only numerical residue (217 dB).
     - low
     - Supply rejection is read on the 30 fixed-seed mismatch samples.
     - stretch row psrr_mismatch (psrr bench, 30 samples, both ranges)
   * - R13
     - The phase-lead capacitors leave a stopband shoulder near -45 dB from 100 to 300 kHz on the
       20 kHz range.
     - medium
     - The resized follower loop brings the highest gain above ten times the cutoff to
       -55.6 dB worst with the extracted cell (runs/follower_attempts.txt), from -48.2 dB.
     - the ac bench prints stopband_db (highest gain from ten times the cutoff to 1 MHz); stretch
       row stopband
   * - R14
     - A block that works at the three corners fails at a crossing the ranges allow (slow and
       cold, fast and hot at 1.62 V, passives against transistors, typical at the temperature
       ends).
     - medium
     - The ac, tuning_loop, supply, follower_loop, cmfb_loop and cell_thd benches were run at
       every crossing on both ranges with the resized, extracted cell. The idle reference units
       of tune_amp, held by leakage, were tied to vdd after the tuning-loop probe found two
       operating points at tt_hot. The follower loops now keep 63.8 deg or more at every
       crossing. The lowest vc2 - vc1 in the supply dip missed at tt_cold and ff_cold on the
       20 kHz range until vbcp was buffered and the vc2 hold capacitor raised (R11).
     - characterise/crossings.toml, runs/crossings.txt (extracted gm_cell, other blocks
       schematic)
   * - R15
     - vbcp, the gate line of every follower load and cascode (about 200 pF), is set by a 108 nA
       diode whose column count steps with the range. After a range change it takes 580 to
       810 us to settle, the replica's outputs collapse meanwhile, and the range-change rows
       miss (12.3 mV at tt, 52.1% at ss_cold).
     - high
     - A unity-gain OTA in bias_gen (3.5 uA tail, pfet_01v8_lvt pair) drives vbcp from the diode.
       vbcp settles within 22 to 41 us of a range step at tt, ss_cold and ff_hot, inside the
       50 us of the bias-line budget (doc/budget.rst), and both range-change rows are met.
     - project rows range_cm and range_tuning at every corner, both directions;
       runs/range_change_attempts.txt
   * - R16
     - At 1.62 V the output cascodes, the sinks and the follower load's top device leave
       saturation with the nodes at vcm +/-0.12 V, which costs about 5 dB of THD at ss_cold.
     - medium
     - The headroom budget at 1.62 V and -40 C is in doc/budget.rst. The margins bench judges
       every current source, mirror, cascode, follower and follower load of gm_cell and cmfb,
       the extracted gm_cell included, as the project row margins. The misses are a current
       budget rather than a placement of vbcp, vbcn or vcm: the low side of a cell turns off at
       the swing. Eight attempts (runs/headroom_attempts.txt): from the fifth on the row is met,
       and the seventh and eighth, drawn and extracted, also meet the stretch THD row at every
       corner. The eighth keeps pm_cmfb with a new cmfb integrator, but misses cm_settle and
       enable_tuning at tt on the 2 kHz range and the offset row (expected 3.47 against 3.18 mV,
       runs/offset_sensitivity.txt), so it is not landed.
     - project row margins at every corner (missed: -82.0 mV at ff_hot on the 20 kHz range and
       -80.9 mV at ss_cold on the 2 kHz range, -39.1 mV at tt; signoff/pending); stretch row thd_stretch
       (missed, signoff/pending); ``make margins`` (runs/margins.txt)
   * - R17
     - ``make demo`` judges each range's run against the other range's cutoff row and prints two
       missed rows, and its plot says schematic though gm_cell is extracted.
     - low
     - The demo runs the ac bench with no range given, so each row runs at its own range and
       judges only that range's run; make stops on a missed row or a failed run. The plot's
       title reads from the run's netlist whether gm_cell was extracted.
     - ``.ci/run`` runs ``make demo`` under ``set -e``, so a failed demo fails CI
   * - R18
     - After enable, vbcp's slew assist let go at about 39% of the line's current, and vc2 - vc1
       still moved by 6% between 200 and 300 us.
     - medium
     - The vbcp buffer of R15 replaces the assist, and vbcp now settles within 53 to 93 us of
       enable. 200 us after enable vc2 - vc1 is within 0.2% of its final value on the 20 kHz
       range at tt and ss_cold, 1.7% at tt on the 2 kHz range, and 7.9% at ss_cold on the
       2 kHz range, where the tuning loop itself is still recovering. The project row
       enable_tuning now judges it at every corner on both ranges. It read 9.9% at ss_cold on
       the 2 kHz range, because tune_amp's PMOS mirror, its gate at vdd while the replica's
       outputs are still off, lagged the direct copy when they came up and pulled vi down
       (simulated). Keep-alive sinks of about 17 nA on the mirror gate and on vi mend it: 3.3% at
       ss_cold on the 2 kHz range, 0.74% or less elsewhere (extracted gm_cell).
     - rows cm_settle and enable_tuning; runs/enable_tuning.txt
   * - R19
     - Once vbcp is fast, vbnr (about 22 to 25 pF on 0.14 uA) is the next slow line at a range
       change.
     - medium
     - Simulated: vbnr settles within 46 to 86 us of a range step, over the 50 us budget, while
       both range-change rows are met. It is not buffered yet.
     - project rows range_cm and range_tuning; runs/range_change_attempts.txt
   * - R20
     - The follower xfp keeps only 16.5 mV of saturation margin at ss_cold on the 20 kHz range
       (18.3 mV in runs/margins.txt as the margins bench recorded it), and neither vbcp, vbcn
       nor vcm reaches it.
     - medium
     - Tried: shunt and mirror two to four times as wide at the same length
       (runs/headroom_attempts.txt, attempts 2 to 7). At twice the width xfp keeps 60 mV at the
       swing on the schematic, and with lead capacitors of w 35 the follower loop keeps 69.9 deg and the peaking
       0.25 dB on the extracted cell (attempt 7). Not landed, with the rest of attempt 7.
     - ``make margins`` (runs/margins.txt); project row margins; runs/headroom_attempts.txt
   * - R21
     - The cutoff moves with ibias; an enable after a run leaves vc2 - vc1 over 5% off at
       200 us (ss_cold, 2 kHz).
     - medium
     - The datasheet states both.
     - none: benches hold ibias at 1 uA and enable from discharged nodes
