Design notes
============

Each entry is a failure met while the circuits were designed, with its cause and fix. The
figures are from the schematic at tt unless a corner is named, read from the bench named in the
entry on the netlist before the fix. Those runs were not kept; the current figures are in runs/.

Drain sinks in triode
---------------------

- Symptom: the first gm_cell had an nfet current sink on each quad drain, and one cell's thermal
  noise factor xi came out near 60 at 10 kHz.
- Cause: the drains sit near 0.11 V, so the sink stack was in triode and put 4kT g_ds of noise
  straight into the mirrored current. The followers ran at 80 nA and their noise reached the
  drains multiplied by (g_quad / gm_follower) squared.
- Fix: the sinks were removed. The quad itself takes the follower and shunt currents to vc1,
  because vbf comes from a replica drain node into which the same currents are injected. The
  follower current went up to 0.2 uA.

Slow follower loops
-------------------

- Symptom: the filter's ac response peaked by 7 dB at 20 kHz and the cutoff moved to 28 kHz,
  although every gm_cell met its DC transconductance.
- Cause: the shunt and mirror pfets (270 um2 each, 60 um long) loaded the follower drain with
  about 3 pF, so G had a pole near 25 kHz and 40 degrees of lag at the cutoff.
- Fix: shunt and mirror were cut to 2.4 um by 24 um (two devices in series) at about 0.35 V of
  overdrive, which moved the pole to about 150 kHz. The remaining lag is cancelled by a MIM
  capacitor from each input to the output of the same sign (s G / wc of lead current).

Phase lead across the cell cancels in gyrator pairs
---------------------------------------------------

- Symptom: with the phase-lead capacitor placed from each cell input to its own output, peaking
  fell only from 2.5 dB to 0.7 dB, and it came back as the node capacitors were resized.
- Cause: a capacitor across a cell also couples the output back to the input. In a gyrator
  pair, the backward current of one cell is exactly the lead current of the other with the
  opposite sign, so the pair's lead cancels and only node capacitance is left.
- Fix: the capacitor runs from each input to the opposite quad drain node, which the follower
  loop holds at a low impedance. The lead current then enters ahead of the pole and reaches the
  output through the mirror only. Peaking at tt went to 0 dB on both ranges.

Common-mode loops opened at cmc have a right-half-plane pole
-------------------------------------------------------------

- Symptom: the loop probe finds the common-mode loop gain negative at DC (about -370 on node 1)
  and gives no margin, although every transient settles.
- Cause: each drain node sits about 70 mV above the quad balance point, so that the quad itself
  takes the follower and shunt currents. The quad current then rises with the input common mode
  (about 1.1 uS per side), and a termination cell feeds that back onto its own node. With cmc
  open, the node common mode has a net negative conductance.
- Fix: the loop is now opened at the node itself, in common mode. The cmfb_loop bench cuts each
  node pair between the cell outputs and node capacitance on one side and every input that
  senses the node (cmfb, the termination cell and the next gyrator cell) on the other, and
  injects equal voltage steps and a shared current into both sides. The opened circuit then has
  no right-half-plane pole, because the termination cell's own positive feedback runs through
  the cut and is part of the measured loop gain. The margin is that of the whole common-mode loop
  of the node, cmfb and termination together. It read 78.5 deg worst (tt, 2 kHz range) with the
  schematic gm_cell (``signoff sim signoff/darter_quad.toml cmfb_loop`` at every corner and
  range), and 66.6 deg worst with the extracted cell and the faster cmfb integrator
  (runs/signoff_table.md of that design).

Measures evaluated twice
------------------------

- Symptom: a ``.meas ... param=`` line printed its value once and then ``failed``, and the
  figure was lost.
- Cause: with a control block that calls ``run``, ngspice evaluates the measure cards a second
  time, after the vectors that a param measure needs are gone.
- Fix: every bench takes its measures in the control block (``meas`` and ``let``), with the
  windows passed in by ``.csparam``.

Stopband shoulder on the 20 kHz range
-------------------------------------

- Symptom: the 20 kHz response flattens near -45 dB between 100 and 300 kHz, and the tone at
  ten times the cutoff reads -48 dB at tt and -44.8 dB at ff_hot (limit -40 dB).
- Cause: the phase-lead capacitors add s C to the quad current, so above the follower-loop pole
  each cell keeps a flat transconductance of about C times the pole frequency, which is G, rather
  than rolling off.
- Fix: none yet. The function_stop rows are met with about 5 dB to spare.

Slow supply start-up runs
-------------------------

- Symptom: the run that ramps the supply from 0 with en tied to it, then dips it, took over 20
  minutes at tt and ff_hot, against 3 minutes at ss_cold.
- Cause: with every node at 0 V and the supply a few mV high, many nodes of the device models
  (series-stack midpoints and the internal body nodes) carry no capacitance at all. Newton needed
  about 27 iterations a step and ngspice cut the step to 0.1 to 0.5 ns. A run of one cell on
  floating nodes showed the same (335 steps in 100 ns). No node of the circuit rang or chattered
  above 1 mV.
- Fix: the supply bench sets ``.option cshunt=1f``, one femtofarad on every node, far below any
  wiring load. The same run then took 15 s at tt. It went into CI as the supply bench with rows
  at every corner on both ranges.

Poly contacts inside the p implant
----------------------------------

- Symptom: Magic's full rules flagged 472 licon.9 and psdm.5a errors on the first clean KLayout
  pass of the drawn gm_cell (runs/layout_attempts.txt, run 2).
- Cause: the gate contacts sat 0.2 um from the gate, inside the p implant, which reaches
  0.125 um beyond the diffusion.
- Fix: the contacts moved to 0.25 um from the gate.

Latch-up distance in the drawn cell
-----------------------------------

- Symptom: LU.2 and LU.3 errors, ten on each side (runs/layout_attempts.txt, run 2).
- Cause: the tap rings alone left diffusion more than 15 um from a tap.
- Fix: tap stripes beside the quad, across its middle and on both sides of each PMOS column.

MIM edge capacitance
--------------------

- Symptom: the extracted gm_cell has about 70 fF from each input to the opposite drain node
  beyond the phase-lead capacitor's model value (runs/layout_attempts.txt, runs 5 and 11).
- Cause: the top plate's edge over its own bottom plate, which the kit's area-only MIM model
  leaves out.
- Fix: none needed. The phase-lead capacitor is about 4.4% larger than drawn, which the filter
  rows with the extracted cell include.

Slow common-mode tail after enable
----------------------------------

- Symptom: cm_settle read 10.6 mV at tt on the 20 kHz range (limit 10 mV). The output common
  mode was still rising 200 us after enable.
- Cause: the cmfb start-up source hands over about 10 mV below vcm, and the rest was left to
  the integrating path, whose difference pairs ran at 34 nA against 4 pF of hold capacitance.
- Fix: the integrating pairs' tails were tripled to 0.1 uA, which moves the integrator's zero up
  three times. With the shaped tuning current in place, cm_settle reads 5.5 mV worst (ff_hot,
  20 kHz range) and pm_cmfb 66.6 deg worst (tt, 2 kHz range), from the sign-off run in
  runs/signoff_table.md of that design (extracted gm_cell).

Tuning that follows the resistor's temperature coefficient
----------------------------------------------------------

- Symptom: the cutoff read 12.2 kHz at ss_cold and 32.0 kHz at ff_hot on the 20 kHz range.
- Cause: vbt was a plain copy of ibias, so G followed Rx and its restored coefficient of
  -2.47e-3 per K.
- Fix: Irx is a PTAT current from a weak-inversion pair over res_xhigh_po segments, mixed with
  a copy of ibias (41% PTAT). G Rx referred to 25 C then holds within 1% from -40 to 85 C at tt
  (runs/tuning_shaping.txt, schematic).

Unit currents on diodes of another width
----------------------------------------

- Symptom: with the first PTAT core the 20 kHz cutoff read 14.74 kHz at ss_cold
  (runs/tuning_attempts.txt, attempt 1).
- Cause: a stacked vbp unit of w 0.8 copied the w 2.5 diode 8% low at ss_cold, because the two
  widths fall in different model bins, and G kept 0.42 of that error.
- Fix: Iref, Ib and the PTAT copies are counted in identical units on diodes of the same units.

Tuning loop opened at vc2 has a right-half-plane pole
-----------------------------------------------------

- Symptom: the loop probe gave no margin on the 2 kHz range at tt and ff_hot (loop gain -331 at
  DC).
- Cause: opened at vc2, the path from vc2 through the vbf replica to the replica's followers
  still reached the integrator and closed a weak positive loop around it.
- Fix: the loop is opened at the gate of the vc2 driver, where every path from vc2 back to vi
  lies inside the measured loop. The margin reads 76.1 to 77.6 deg (runs/signoff_table.md of
  that design).

Switched integrator capacitor in tune_amp
-----------------------------------------

- Symptom: at a range change from 2 kHz to 20 kHz, vi stepped by -356 mV and vc2 - vc1 fell by
  half for about 31 us (runs/tuning_loop.txt).
- Cause: charge sharing into the far plate of the switched capacitor as it was grounded.
- Fix: the integrator capacitance is fixed, and the loop gain steps with the range through the
  integrator's input copies. The vi step fell to -23 mV at tt.

A narrow long nfet with no usable model at ss
---------------------------------------------

- Symptom: every ss run of an early bias_gen stopped with every node shown as nan.
- Cause: nfet_01v8 at w 0.42, l 20 takes a model bin whose pclm is negative at ss.
- Fix: those devices were made 0.5 um wide.

Tuning collapse on a supply ramp with en tied to vdd
----------------------------------------------------

- Symptom: with en tied to vdd, the lowest vc2 - vc1 through the supply ramp was 4.4 mV at
  ss_cold on the 2 kHz range (supply bench, extracted gm_cell).
- Cause: both integrator capacitors of tune_amp sat on vss, so the integrator node vi started
  from vss while the supply rose, and only the start-up clamp held vc2 above vc1.
- Fix: capacitor xcia hangs on vdd, so vi follows about 0.45 of a ramp. The ramp now stays above
  96 mV at ss_cold, and the lowest point of the run is 64.6 mV, in the 10 us dip to 1.0 V
  (runs/tuning_supply_ramp.txt). The same capacitor couples the supply onto vi, which lowers the
  worst supply rejection on the 30 mismatch samples from 62.8 dB to 54.5 dB (tt, 2 kHz range),
  still inside the 40 dB stretch row.

Idle reference units held by leakage
------------------------------------

- Symptom: the tuning-loop probe gave no figure at the tt_hot crossing on the 2 kHz range ("the
  sweep pass found another operating point", first node ciu3).
- Cause: on that range three reference units of tune_amp are idle, and their midpoints were tied
  to nothing but picoamperes of leakage. They landed 1.6 mV apart in the probe's two passes while
  vc2 and vi agreed within 1 uV.
- Fix: the supply device of each idle unit is biased from vbu, and only the output device is
  switched, as in the b sections of the integrator copies. The margin at that crossing reads
  79.0 deg with the extracted cell (runs/crossings.txt).

Supply bench crawling at 85 C with the schematic cell
-----------------------------------------------------

- Symptom: the supply bench at tt_hot hit its 30 minute limit on both ranges when the crossings
  simulated the schematic gm_cell.
- Cause: the schematic cell has no wire capacitance, so the transistor-stack midpoints near 0 V
  took about 30 Newton iterations a step.
- Fix: the crossings simulate the extracted cell, as the sign-off does, and the supply-ramp deck
  sets the supply bench's 1 fF node shunt.

Follower loops, noise and offset of the drawn cell
--------------------------------------------------

- Symptom: with the extracted gm_cell in all nine places, three rows missed: pm_follower 46.9 deg
  (ss_cold, 2 kHz), noise_20k 154 to 173 uV, and offset sigma 3.3 mV (20 kHz) and 4.9 mV (2 kHz)
  (runs/signoff_table.md of the earlier design).
- Cause: one cell's noise factor xi was 25 at 10 kHz, of which the quad gave 7, the follower 7.9
  and its load 5.8 (runs/xi.txt). The shunt and mirror were pfet_01v8_lvt, whose threshold
  mismatch coefficient is 1.9 times that of pfet_01v8, at 58 um2 each; one cell alone read 3.5
  and 4.8 mV (runs/offset_sweep.txt). Their gate capacitance on fp, with the follower's on dp,
  set the loop's crossover and its second pole.
- Fix: the loop was resized as one (runs/follower_attempts.txt, attempt B): shunt and mirror
  pfet_01v8 w 3.4 l 17 twice; follower w 20 l 12 at 0.25 uA; its load eight pfet_01v8_lvt in
  series on vbcp, so its gm is under half of what vbp gave; output sinks four times the area at
  the same W/L; lead capacitors w 31 l 31; the vbf replica built of the same load stack. A
  follower of 480 um2 had left only 21 deg on the 2 kHz range (step 2 there), so it stays at
  240 um2. With the extracted cell: pm_follower 65.4 deg worst, noise 141 uV worst (ff_hot),
  offset sigma 1.84 and 2.88 mV, power 39.8 uW at tt. The cell grew from 13376 to 20175 um2.

THD lost in the follower redesign
---------------------------------

- Symptom: after the redesign the filter's THD at 300 mVpp fell from -56.3 to -47.2 dBc worst
  (ss_cold, extracted cell), under the -50 dBc stretch row; one cell alone went from -55.1 to
  -50.0 dBc worst (cell_thd, schematic cell).
- Cause: the third harmonic of dp - dn rose from 25 to 44 uV (tt, 20 kHz, ngspice fourier of the
  cell_thd deck), and the quad's drain conductance turns it into output current. It depends
  steeply on where vbf puts dp: 10 mV higher gains 4.5 dB at tt, 10 mV lower loses 7 dB.
- Fix: none that holds at every corner. A longer follower and a smaller follower current did not
  help, and raising dp runs the shunt out of headroom at ss_cold on the 20 kHz range (-42 dBc at
  +20 mV), while it would raise the standing shunt current and the offset (runs/follower_attempts.txt,
  THD attempts 1 to 3). The -40 dBc row holds with 7 dB to spare.
- Also seen: with every node side 0.12 V off vcm (480 mVpp differential, beyond the 300 mVpp of
  the rows), the follower load's top device and the output-sink cascodes leave saturation at
  ss_cold on the 2 kHz range, by up to 179 mV, where the design before kept 22 mV worst
  (runs/margins.txt of 2026-12-24, schematic; the margins bench has since recorded 80.8 mV
  worst, on the follower load's drain-end device). The load on vbcp, at about 0.45 V of
  overdrive, takes that headroom at 1.62 V, which fits ss_cold being the worst THD corner. It is
  not changed yet.

A res_xhigh_po body source out of range
---------------------------------------

- Symptom: one 2 kHz mismatch sample (seed 25) of the offset and supply-rejection benches printed
  "Error: 3.60906e+243, 2 out of range for ^" in a body source of a reference resistor of
  tune_amp, which voids the run, and then went on to a figure.
- Cause: ngspice's first plain Newton step from the nodeset threw the resistor's terminal
  voltages far out; gmin stepping, which followed, found the working state.
- Fix: both decks set ``.option noopiter``, so the operating point started from gmin stepping. The
  same sample then ran without the error and gave the same figures (5.10 mV of offset, 63.1 dB
  of rejection), run by hand in signoff's start-up file. Since the hints of the entry
  "Operating points by gmin stepping" below, the decks start from plain Newton again; every
  sample of both benches, seed 25 among them, runs without the error (runs/op_hints.txt,
  extracted gm_cell).

Slow start-up runs at ff_hot
----------------------------

- Symptom: after the follower redesign, the startup bench at ff_hot on the 2 kHz range did not
  finish in its 30 minutes, and the 20 kHz run took 1392 s (extracted gm_cell).
- Cause: the time steps crowd at the enable edge. Between 20 and 40 us of the 20 kHz run ngspice
  took 2100 steps, at about 23 Newton iterations each, against 252 steps there with the cell
  before the redesign; after 60 us every step is the 1 us maximum. Of the nodes saved in that
  run (vbf, vc2, the slew-assist node of tune_amp and the output common mode), none rang or
  chattered after the edge. A run to 21.5 us with every node saved puts 1500 of the steps between
  20.5 and 20.8 us, where the midpoints of each cmfb's hold stack are kicked by the edge: a3 to
  3.4 V for about 0.1 us, then a1 up to 1.6 V and back within 0.4 us. The stack is unchanged by
  the redesign; it is left as it is, and the extra steps cost time only.
- Fix: the startup and range_change benches set ``.option cshunt=1f``, as the supply bench does.
  The 20 kHz run then took 763 s and the 2 kHz run 648 s, with cm_settle at 0.33 and 1.70 mV.
  The function bench starts from enable too: its ff_hot run on the 20 kHz range passed 28 minutes
  in a CI run, so it sets the same option, and the three benches that start from enable get
  45 minutes a run in signoff/darter_quad.toml. In the next CI run, on a machine loaded by the
  sign-off's own eight runs, that function run took 1697 s and the start-up run 1297 s.
  On a machine about 2.8 times slower, the CI run of e272766 stopped both ff_hot function runs
  at their 45 minutes, and the start-up run on the 20 kHz range took 2559 s (runs/enable_edge.txt).
  Between 20.6 and 21.2 us a1 of each stack relaxes from 1.6 to 0.15 V in steps of about
  0.24 ns at some 27 Newton iterations each; 100 fF on each midpoint, in a diagnostic copy,
  cut a run to 40 us from 1657 to 369 s, and with 3 to 30 fF the runs had not finished after
  16 minutes (extracted gm_cell in every run). The function bench now
  integrates with gear, which took its ff_hot run on the 2 kHz range in 37.5 minutes alone
  where the trapezoidal rule had not finished in 50. Gear reads the stopband tone 0.4 to 0.5 dB
  low at the bench's largest step of 0.04/fstop, so the step is now 0.02/fstop, where the
  stopband gain at tt on the 20 kHz range is within 0.11 dB of the trapezoidal rule's (-54.89
  against -54.78 dB at the same step). The start-up and range-change
  benches keep the trapezoidal rule, on which their figures of tenths of a millivolt were
  recorded, and the three benches get 75 minutes a run. In the CI run of afa748f on that
  machine the gear function runs at ff_hot took 1292 s (2 kHz range) and 3575 s (20 kHz range),
  the longest run of the sign-off, and CI took 61.5 min.

Tuning drained in a supply dip after the follower redesign
----------------------------------------------------------

- Symptom: in the supply bench, the lowest vc2 - vc1 through the 10 us dip to 1.0 V fell to
  13.8 mV at the ff_cold crossing and 15.7 mV at tt_cold on the 20 kHz range (row 20 mV), and to
  24.4 mV at ss_cold. Before the follower redesign it was 65 mV or more (runs/crossings.txt and
  its history).
- Cause: the shunt pfets are now pfet_01v8. At a supply of 1.0 V their threshold leaves fp near
  vss, so the followers lose their drain headroom and dp and dn fall to vss. The quads then drain
  vc2 into vc1 within about 1 us, while the integrator capacitor on vdd pulls vi, and with it
  the vc2 driver, down. This was seen in a diagnostic run of the supply deck at ff_cold with vc2,
  vi, vbf, dp and fp saved.
- Fix: two things together. The first is the vbcp buffer of the next entry. Before it, vbcp was
  still hundreds of microseconds from its level when the dip came. With it alone the lowest
  point is 21.4 mV at ff_cold and 27.5 mV at tt_cold. The second is the vc2 hold capacitor of
  tune_amp, raised from 1.8 pF (w 30 l 30) to 13 pF (w 80 l 80). That gives 35.6 mV at ff_cold
  and 42.6 mV at tt_cold (runs/range_change_attempts.txt). This was the third attempt on the
  capacitor. The second had been dropped only because the range change failed, and that failure
  is now mended. The tuning loop keeps 74.7 deg or more at tt, ss_cold and ff_hot with the
  larger capacitor.

Slow range change after the follower redesign
---------------------------------------------

- Symptom: with the resized cell, the range_change bench missed both of its rows. 200 us after
  a change from 20 kHz to 2 kHz at tt, the output common mode was 12.3 mV from its final value.
  200 us after a change from 2 kHz to 20 kHz at ss_cold, vc2 - vc1 was 52.1% from its final
  value. Before the redesign the worst figures were 0.54 mV and 0.03%.
- Cause: vbcp, the gate line of every follower load and cascode, carries about 200 pF. It was
  set by a diode of 108 nA whose column count steps with rsel, so the line took milliseconds to
  move. The follower redesign put sixteen 7.6 by 20 um loads a cell on it. At ss_cold vbcp fell
  only from 0.681 V to 0.604 V in the first 200 us, against a final 0.539 V. At tt it rose from
  0.913 V to 0.988 V, against a final 1.024 V. Meanwhile the follower loads of the replica
  carried the old range's current, and its outputs routp and routn collapsed to about 10 mV
  from 20 to 150 us. At tt on the 20 kHz range vbcp had not even settled after enable: 0.913 V
  at 420 us against 0.846 V at rest. vbnr settles within about 70 us. vbf took 290 to 470 us, but it
  follows vc2 and settles within about 100 us once vbcp does, so neither is the cause
  (runs/range_change_attempts.txt).
- Fix: a unity-gain OTA in bias_gen drives vbcp from the diode, which now sits on a node of a
  few pF (vbcpd). The OTA has a pfet_01v8_lvt input pair on a 3.5 uA tail from vbp and an nfet
  mirror. It slews the line at about 17 mV/us and settles it within 22 to 41 us of a range step.
  A 2 uA tail took up to 61 us. With a pair of w 20 the tail left saturation on the 2 kHz range
  (-3 mV of margin at ff_hot); at w 80 the pair runs in weak inversion and the tail keeps 79 mV
  or more. The offset is -3.4 to +1.7 mV over the corners, under 2% of the load current. The
  old slew assist on vbcp was removed. The range-change rows read 0.31 mV and 0.04% worst at tt,
  ss_cold and ff_hot (runs/range_change_attempts.txt, attempt 3).

Offset of the 2 kHz range at its limit
--------------------------------------

- Symptom: after the vbcp buffer was added, the sign-off run read an offset sigma of 3.13 mV on
  the 2 kHz range, against the 3 mV row. The design before read 2.88 mV.
- Cause: both figures describe the same cell. The buffer adds devices, so each fixed seed now
  gives its draws to other devices, and the 30 samples are new ones. The old design run again
  gives 2.88 mV. With the buffer's pair and mirror at four times their area, the samples move by
  0.1 mV at most (3.14 mV). A 30-sample sigma spreads about 13%, so the 2 kHz offset is near
  3.0 mV and its margin was never real (runs/offset_draws.txt).
- Fix: on the 2 kHz range the replica of tune_amp now feeds fx with three of its four shunt-copy
  units, so every cell's dp sits nearer the quad's balance point and its shunt and mirror carry
  66 instead of 82 nA at tt. vbnr steps to seven diode columns, so the fixed sinks follow. The
  offset reads 2.76 mV on the 2 kHz range, and the device-by-device estimate is about 2.87 mV
  (runs/offset_attempts.txt, attempt 2). It costs linearity on that range: cell_thd reads -42.2
  dBc at ss_cold against -51.5, inside the -40 dBc row.

Larger shunt and mirror broke the 20 kHz peaking
------------------------------------------------

- Symptom: with the shunt and mirror pfets at w 4 l 20 (160 instead of 116 um2 a stack, the same
  W/L), the 20 kHz range peaked by 1.01 dB at ff_hot and 0.31 dB at tt, and its cutoff reached
  26.3 kHz.
- Cause: their gates on fp rose from 1.32 to 1.83 pF, so the follower-loop pole fell from 185 to
  124 kHz and the lag of G at the cutoff rose to 6.5 deg at ff_hot. The lead capacitors, sized for
  the old pole, no longer cancel it. Larger lead capacitors trade the ff_hot peaking against the
  ss_cold cutoff (runs/offset_attempts.txt, attempt 1).
- Fix: not kept. The shunt and mirror stay at 116 um2 a stack.


Full scale below 400 mVpp
-------------------------

- Symptom: THD against amplitude (``make thd-sweeps``, runs/thd_sweeps.txt, extracted gm_cell)
  falls off a cliff above the 300 mVpp of the THD row. At a fifth of the cutoff the 20 kHz range
  reads -47.1 to -49.6 dBc at 300 mVpp, -35.8 to -38.8 dBc at 400 mVpp and -19.0 to -22.9 dBc
  at 500 mVpp. The 2 kHz range holds -45.3 and -48.6 dBc at 400 mVpp at tt and ff_hot, but
  -22.3 dBc at ss_cold. At 300 mVpp and half the cutoff the 20 kHz range reads -36.2 to
  -38.9 dBc and the 2 kHz range -40.1 to -48.5 dBc.
- Cause, estimated from the tt operating points and not simulated device by device: the shunt
  and mirror pfets of a cell are class A, so a cell can steer at most its standing shunt current
  of signal to a side, 182 nA on the 20 kHz range and 66 nA on the 2 kHz range at tt. A cell
  across a differential input v gives G v / 2 a side, so at 400 mVpp the input cells need
  157 nA (20 kHz) and 61 nA (2 kHz) at tt. The rise with the tone's frequency is not analysed
  yet: from a fifth to half the cutoff on the 20 kHz range the model, which holds only each
  cell's cubic term, rises by 0.1 to 4.3 dB, where the transistors rise by 8.2 to 13.0 dB.
- Fix: none yet. The rows of the specification (300 mVpp at 4 kHz on the 20 kHz range) hold,
  and the datasheet states the amplitudes and tones at which THD stays below -40 dBc. More
  standing shunt current raises the offset (design review R5), so the current, the headroom at
  1.62 V and the offset are to be set together with the stretch THD rows.


Low side off at vcm +/-0.12 V
-----------------------------

- Symptom: the margins row misses at every corner on the landed design, -82.0 mV worst at ff_hot
  on the 20 kHz range and -80.9 mV at ss_cold on the 2 kHz range (the follower load xln1), and
  -39.1 mV at tt (the output cascode xmnc).
- Cause, simulated (runs/headroom_attempts.txt, attempt 0, and doc/budget.rst): the standing
  shunt current of a cell is about G times 0.12 V, so with the nodes at vcm +/-0.12 V the low
  side's shunt and mirror carry no current. Its fn rises, and its follower load and output
  cascode leave saturation. The high side carries twice its standing current and leaves xfp
  18 mV at ss_cold on the 20 kHz range.
- Fix: not kept. A fourth more standing current with the shunt and mirror wider, narrower output
  cascodes and a longer cmfb sense diode meet the row (attempts 5 to 7). Drawn and extracted
  (attempt 7) the change also meets the stretch THD row at every corner, but pm_cmfb falls to
  41.7 deg at ff_hot on the 2 kHz range. With the cmfb integrator set again (attempt 8, all its
  capacitors on en and six output mirror units) pm_cmfb is 58.8 deg, but cm_settle (10.08 mV)
  and enable_tuning (6.4%) miss at tt on the 2 kHz range, and the offset row reads 3.56 mV. The
  added shunt current raises the expected offset from 3.18 to 3.47 mV, so larger quad, shunt and
  mirror devices must come first (see "Offset above the limit on the 2 kHz range").


Tuning late after enable at ss_cold on the 2 kHz range
------------------------------------------------------

- Symptom: 200 us after enable vc2 - vc1 was 9.9% from its final value at ss_cold on the 2 kHz
  range (row enable_tuning, at most 5%); every other corner and range was within 1.6%.
- Cause, found by simulation (runs/enable_tuning.txt): the replica's outputs stay off until about
  100 us after enable there, while its follower loops pull fp and fn down from near vdd. tune_amp
  takes the routp copy to vi directly and the routn copy through a PMOS mirror, whose gate cmg
  rests at vdd while routn is off. When both outputs come up together, the direct copy sinks from
  vi at once and the mirror follows only once cmg has fallen by 0.8 V, so vi drops by 0.22 V and
  takes until about 230 us after enable to recover.
- Fix: a keep-alive sink of about 17 nA on cmg, and an equal one on vi so that the two cancel.
  cmg then rests near its threshold and the mirror keeps pace. The row reads 3.3% at ss_cold on
  the 2 kHz range with the extracted gm_cell. Two other remedies were tried and not kept: a
  capacitor from vc2 to enb (9.3%), and holding fp and fn at vdd while en is low (7.3%, and no
  gain on top of the keep-alive sinks).


Offset above the limit on the 2 kHz range
-----------------------------------------

- Symptom: the offset row read 2.76 mV on the 2 kHz range, but the same cells had read 2.88 and
  3.13 mV with other draws, and the model reads 3.57 mV. With 16 keep-alive devices added to
  tune_amp, which carry under 2% of the variance but give the fixed seeds other draws, the row
  reads 3.68 mV and misses.
- Cause, found by simulation (runs/offset_sensitivity.txt): a DC sensitivity run of the whole
  filter against a 0 V source at every gate, times each device's kit sigma, gives an expected
  sigma of 3.18 mV on the schematic. Quad section a carries 28% of the variance, the shunt and
  mirror 38%, the steered sinks 10%, the follower loads and cascodes 12%. Each of the eight
  filter cells carries an equal share, and the other blocks under 2%.
- Fix: none landed, and the row is listed in signoff/pending. On the headroom candidate
  (attempt 7 of runs/headroom_attempts.txt, 3.35 mV expected), shunt and mirror at w 13.6, quad section a at twice its area and fixed sinks that
  follow the added shunt current reach an expected 2.66 mV on the schematic. That needs a new
  drawing of gm_cell, larger lead capacitors and re-centred node capacitors, and was not run
  through the offset bench. On the landed currents, shunt and mirror at w 6.8 give 2.97 mV and
  at w 13.6 2.81 mV expected (schematic), where quad section a then carries a third of the
  variance, so the quad must grow too.


Operating points by gmin stepping
---------------------------------

- Symptom: on an 8-core machine about 2.8 times slower than the one before, the whole sign-off
  took 7112 s and CI passed its 7200 s. Most of the CPU time went to operating points with en
  high: a mismatch sample of the offset bench took 280 s for its three DC points, and the 60
  samples 16,700 CPU-seconds.
- Cause, found by simulation (runs/op_hints.txt): from the eight typed hints (vc1, vc2 and the
  node sides) plain Newton fails, and dynamic gmin stepping then crawls from 5.6e-7 to 4.8e-9 S
  in steps of under 1%, about 4,600 iterations for one point. Source stepping and a transient
  operating point take as long.
- Fix: benches/op_hints.spice, written by tools/op_hints.py (``make op-hints``), holds a hint for
  every named node of the filter at each locked corner on both ranges, from one gmin-stepping
  point each on the extracted gm_cell. The benches that start with en high include it and start
  from plain Newton, which then takes 7 to 27 iterations; the model bench gives its cell and
  capacitor copies the hints of the filter's own instances. The figures of the offset, psrr,
  ac, noise, thd, loop and model benches (extracted gm_cell) equal those of the CI run of
  e272766 to the fourth digit in the CI run of afa748f, but for the model's
  cubic term (0.0858 against 0.0851 per V squared at tt on the 20 kHz range), a fit whose DC
  sweep now ends on another solution within the solver's tolerance. The file must be renewed
  after a change to a cell: where plain Newton fails from stale hints, ngspice goes on to gmin
  stepping as before, and the offset bench still prints no offset for a sample off its working
  state. A hint on a node that the netlist no longer holds stops ngspice with ".nodeset syntax
  error" (a plain number there gives only a warning, a hint written as an expression stops the
  run). The planted fault of the single input cell therefore keeps the second instance and puts
  both its inputs on inp, which halves the input transconductance as removing it did (-6.02 dB
  at tt on the 20 kHz range, extracted gm_cell, run by hand on a patched copy).
