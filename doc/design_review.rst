Design review
=============

The plan was reviewed before design work by readers who had the requirements and the plan only.
They worked concrete cases through it by hand, and each finding below changed the plan. A second
reading of the revised plan added the cases R1 to R3. The last column names the bench, row or
characterisation run that covers each case, or says that its part is not built yet.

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
       shaped against it is not yet built (a plain copy of ibias stands in).
     - rows cutoff_20k and cutoff_2k at ss_cold and ff_hot carry xhigh_tc; the shaped current is
       on signoff/pending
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
     - row offset (30 seeded samples on each range); the run of offset and drain-to-input gain
       against vc2 - vc1 is not yet built (signoff/pending)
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
     - rows cutoff_20k, cutoff_2k and peaking; the run printing each node's capacitance and
       conductance at 1 Hz is not yet built (signoff/pending)
   * - DR10
     - Uncascoded sinks on node 1 (four outputs) cost 0.35 to 0.52 dB of DC gain at ff_hot.
     - medium
     - Every cell output, mirror and sink, is cascoded.
     - rows gain_20k and gain_2k at ff_hot
   * - DR11
     - The offset row is 60 whole-filter samples, and an operating point can land with
       vc2 < vc1.
     - medium
     - Samples start from an operating point with typed node hints, and a sample off its working
       state prints no offset.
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
     - The start-up clamp in tune_amp keeps vc2 - vc1 positive whenever the block is powered.
     - ``make supply`` (runs/supply_start.txt: supply ramp from 0 with en tied to it, then a
       10 us dip to 1.0 V, printing the lowest vc2 - vc1); not in CI, since one run takes over
       20 minutes at tt (signoff/pending)
   * - R3
     - Rows 1 to 6 are judged with the schematic gm_cell, not the extracted one.
     - high
     - Once gm_cell is drawn, its extracted netlist goes into all nine instances of the filter
       benches at every corner.
     - not yet built (drawn gm_cell on signoff/pending)
