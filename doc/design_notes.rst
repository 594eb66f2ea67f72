Design notes
============

Each entry is a failure met while the circuits were designed, with its cause and fix.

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
