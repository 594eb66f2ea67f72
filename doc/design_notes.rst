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
- Fix: none yet. The loop is stable closed (start-up and function benches), but its margin is not
  defined while the open loop is unstable, so pm_cmfb stays open.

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
- Cause: not found yet. The run starts with every node discharged and every loop and slew
  detector switching together.
- Fix: the run was taken out of CI into ``make supply`` and its rows are on the pending list.
