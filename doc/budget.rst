Cutoff and follower-loop budget
===============================

The cutoff of the C : 2C : C ladder is fc = G / (2 pi C1), with G the transconductance that the
tuning loop sets against the res_xhigh_po reference and C1 the capacitance per side of node 1.
Three terms move it over corners: the passives (G follows the resistor's sheet as Rs^-0.58 through
the shaped tuning current of bias_gen; C follows the MIM and gate capacitance), the residue of the
resistor's temperature coefficient, and the cell term, which is everything by which the cell's
transconductance at the cutoff differs from its DC value, together with the extracted wiring.
The budget holds for ibias at 1 uA, as every bench runs it; an error in ibias moves the cutoff
too (datasheet, operating conditions) and is not one of the terms here.

Sources: G and the cell's transconductance at fc from runs/cell_ac.txt, C1 from
runs/node_tally.txt (both schematic gm_cell, ``make cell-ac node-tally``); fc from the ac bench
with the extracted gm_cell (runs/crossings.txt, the same netlists as the sign-off run). The C1 of
ff_hot on the 20 kHz range is an estimate: the node tally reads the switched capacitors as
grounded there at 1 Hz (note in runs/node_tally.txt), so the tt value is scaled by the ff_hot to
tt ratio of the 2 kHz range (0.933).

20 kHz range (window 15 to 25 kHz, 0.775 to 1.291 of its geometric centre 19.36 kHz):

============  ========  =========  ==================  ===================  =====================
corner        G (uS)    C1 (pF)    G / 2 pi C1 (kHz)   fc, extracted (kHz)  cell and wiring term
============  ========  =========  ==================  ===================  =====================
ss_cold       1.415     13.94      16.16               15.81                0.978
tt            1.566     12.59      19.80               19.68                0.994
ff_hot        1.668     11.74      22.60 (estimate)    24.00                1.062 (estimate)
============  ========  =========  ==================  ===================  =====================

2 kHz range (window 1.5 to 2.5 kHz):

============  ========  =========  ==================  ===================  =====================
corner        G (uS)    C1 (pF)    G / 2 pi C1 (Hz)    fc, extracted (Hz)   cell and wiring term
============  ========  =========  ==================  ===================  =====================
ss_cold       0.5441    52.93      1636                1610                 0.984
tt            0.6083    49.42      1959                1934                 0.987
ff_hot        0.6570    46.11      2268                2252                 0.993
============  ========  =========  ==================  ===================  =====================

Terms:

- Passives and transistors together move G by -9.6% and +6.5% from tt on the 20 kHz range, and
  C1 by +10.7% and -6.7% (estimate). G / C1 spans 16.16 to 22.60 kHz, a ratio of 1.40 against
  the window's 1.67.
- Temperature coefficient residue: the shaped tuning current cancels the restored coefficient
  of res_xhigh_po at 27 C; its second-order term leaves about +0.8% at -40 C and +0.5% at 85 C
  (analysis in cells/bias_gen.spice). The corners include it through xhigh_tc.
- Cell term: the cell's transconductance at fc is within 0.05% to 1.24% of its DC value in
  magnitude and within -1.6 to +2.7 deg in phase at every corner and range (runs/cell_ac.txt),
  inside the 2% of design review R4. With the extracted wiring the term is 0.978 to 0.994 except
  at ff_hot on the 20 kHz range, where the lead capacitors overcompensate the loop's pole
  (2.7 deg of lead, 0.20 dB of peaking) and the estimate reads 1.06.
- Centring: three reference units of tune_amp that serve the 20 kHz range only are 0.85 wide
  against 0.8 (cells/tune_amp.spice), which puts that range at 15.81 to 24.00 kHz, 5.4% and 4.0%
  inside the window. The 2 kHz range sits at 1610 to 2252 Hz, 7.3% and 9.9% inside. The
  crossings span 15.76 to 24.05 kHz and 1610 to 2252 Hz (runs/crossings.txt).

Follower loop
-------------

The follower loop sets the cell term, the peaking, the stopband, pm_follower, most of the offset
and half of the noise, so it is sized as one (runs/follower_attempts.txt, attempt B):

- Pole: the current into dp reaches the output with a -3 dB point of 120 to 135 kHz on the 2 kHz
  range and 170 to 185 kHz on the 20 kHz range (runs/cell_ac.txt, loop_pole_hz). The loop's
  crossover is set by the shunt and mirror gates on fp, 1.18 to 1.38 pF (fp_gates_ff), and its
  second pole by the follower's gate-source capacitance on dp; a follower of 480 um2 left 21 deg.
- Lead: a MIM of w 31 l 31 from each input to the opposite drain node cancels the pole's lag at
  the cutoff (C = G / wc of the 20 kHz range).
- Area: shunt and mirror are pfet_01v8 w 3.4 l 17 twice (116 um2 a stack), the follower
  nfet_01v8 w 20 l 12, its load eight pfet_01v8_lvt w 7.6 l 20 in series on vbcp.
- Current, 20 kHz range: follower 233 to 269 nA, shunt and mirror 174 to 185 nA, fixed sink 116
  to 124 nA (runs/cell_ac.txt). On the 2 kHz range the follower carries 0.38 of its 20 kHz
  current, the shunt and mirror 0.36 and the fixed sink 0.29 (tt, runs/offset_attempts.txt).
- What it gives (extracted cell, runs/signoff_table.md): pm_follower 67.9 deg or more at every
  corner (63.8 deg or more at the crossings, runs/crossings.txt); noise 139.4 uV worst on the
  20 kHz range (row 150 uV); offset sigma 2.37 and 3.68 mV on the fixed seeds, 3.18 mV expected on
  the 2 kHz range (row 3 mV, missed, runs/offset_sensitivity.txt); peaking 0.19 dB worst
  (row 0.3 dB); stopband -55.3 dB worst. It costs THD: -47.1 dBc at ss_cold against the -50 dBc
  stretch row (design notes, "THD lost in the follower redesign"). The tuning headroom in a supply dip to 1.0 V and the range change
  while running, which it first cost too, are mended by the vbcp buffer and the larger vc2 hold
  capacitor (design notes). The sign-off figures are those of runs/signoff_table.md.

Bias lines
----------

Every bias line that moves with en or rsel should settle within 50 us at every corner. The
range-change figures below are the last time after a range step at which the line is more than
1% of its step from its final value (runs/range_change_attempts.txt, extracted gm_cell, range_change
deck with the lines saved).

=======  ==================================  ================================  ==================
line     load                                drive                             settles (us)
=======  ==================================  ================================  ==================
vbcp     follower loads and cascodes of ten  unity-gain OTA on a 3.5 uA tail,  22 to 41
         cells, 24,600 um2 of gate, about    from the range-stepped diode
         150 to 200 pF                       (vbcpd)
vbnr     output sinks of ten cells, about    range-stepped nfet diode,         46 to 86
         22 to 25 pF                         0.14 uA, and its slew assist
vbf      follower gates of nine cells,       follower diode of the replica,    32 to 93
         about 25 pF                         and its slew assist
=======  ==================================  ================================  ==================

vbcp meets the budget. vbnr and vbf do not, though both range-change rows hold with a wide
margin. vbf follows vc2 as well as its own diode, so its figure includes the tuning loop's
settling. Neither line is buffered yet.

Headroom at 1.62 V and -40 C
----------------------------

Every node of the ladder swings about vcm, and the margins row holds each side of every node at
vcm +/-0.12 V, which is 480 mVpp differential. At ss_cold vdd is 1.62 V and vcm 1.024 V, so the
high side sits at 1.145 V and the low side at 0.905 V. That leaves 0.475 V for the pfet stack of
a cell's output (mirror half and cascode) and 0.905 V for its nfet stack (cascode, sink). The
margin of a device is the magnitude of its vds less that of its vdsat from the kit's model. A
series stack of equal devices is judged at its drain-end device, which saturates exactly when
the stack does.

The three bias levels sit as follows.

- vcm is a long nfet stack in strong inversion in bias_gen, 1.02 to 1.03 V at every corner,
  above mid-supply. At the swing the nfets under the low side keep 159 mV or more (the fixed
  sinks and the cmfb tails), while the pfet stacks above the high side are down to tens of mV.
- vbcp is the gate line of the follower loads and of the shunt and output cascodes. It is set by the follower
  current, because the load stack copies bias_gen's range-stepped diode, so it sits where that
  current puts it (0.54 V on the 20 kHz range and 0.68 V on the 2 kHz range at ss_cold). The
  cascode source mp then sits one cascode source-gate voltage above it.
- vbcn is the sink cascodes' gate, 1.01 V at ss_cold. It places the sink's drain about 0.25 V
  above vss, nearly three times the sink's vdsat.

Margins of the landed design with the nodes at vcm +/-0.12 V, ss_cold, worst instance of each
device (margins bench on the schematic netlists, whose DC operating point matches the extracted
gm_cell to 0.01 mV; runs/margins.txt). Values in mV.

=========  ===========================  =====  =====  ======  =====  =====  ======
device     role                         20 kHz range          2 kHz range
---------  ---------------------------  --------------------  --------------------
\          \                            vdsat  vds    margin  vdsat  vds    margin
=========  ===========================  =====  =====  ======  =====  =====  ======
xln1       follower load, drain end     119    875    756     110    30     -81
xmnc       output cascode (low side)    32     25     -7      30     1      -29
xfp        follower                     44     62     18      36     191    155
xmp1       output mirror, drain end     180    232    52      114    186    72
xsp1       shunt, drain end             180    240    60      114    194    80
xmpc       output cascode (high side)   73     167    94      51     243    192
xop1       fixed sink, drain end        91     251    160     57     311    254
xopc1      steered sink, drain end      80     306    226     63     341    278
xop        sink cascode                 37     425    388     34     324    291
xspc       shunt cascode                58     1149   1091    42     1231   1189
xrf1       cmfb start-up source         129    264    135     129    298    170
xtn1       cmfb tail, drain end         91     265    174     91     264    174
xsn1       cmfb integrator tail         90     259    168     90     256    166
xap        cmfb pair                    46     526    479     46     561    514
xsf1       cmfb sense source            129    641    512     129    609    480
=========  ===========================  =====  =====  ======  =====  =====  ======

At rest every device of gm_cell keeps more than 100 mV (xfp is the least, 101 mV at ss_cold on
the 20 kHz range). The misses at the swing are not a placement of vbcp, vbcn or vcm but a
current budget. The shunt and mirror are class A, and a cell across a differential input v
steers G v / 2 to each side. At ss_cold on the 20 kHz range the standing shunt current is
174 nA and G times 0.12 V is 170 nA, so at the swing the low side's shunt and mirror turn off.
Its fn then rises towards vdd less one threshold, and the follower load (xln1) and the output
cascode (xmnc) of that side leave saturation. On the high side the shunt carries about twice its
standing current, so fp falls, and xfp is left with 18 mV. No bias level reaches either: a
device whose current has gone to zero is not brought back into saturation by its gate line,
and fp is set by the shunt's own source-gate voltage.

So the standing shunt current must exceed G times 0.12 V with room to spare, and the shunt and
mirror must be wide enough that the high side's source-gate voltage still leaves xfp its
margin. runs/headroom_attempts.txt records the attempts. Raising the standing current by a
fourth (one more shunt-copy unit in tune_amp), with the shunt and mirror two to four times as
wide, narrower output cascodes (w 2 l 2) and a longer sense diode and output mirror in cmfb
(l 4), meets the margins row at every corner on both ranges, 56 mV worst on the schematic. Carried
through to a redrawn and extracted gm_cell (attempt 7: w 6.8, lead capacitors w 35, node
capacitors re-centred, a larger standing sink on vc2), the same change meets the stretch THD row
at every corner (-51.4 dBc worst) at 44.2 uW. It also costs phase in the node-2 common-mode loop
at ff_hot on the 2 kHz range. A new cmfb integrator wins the phase back (attempt 8), but the
settling after enable at tt on the 2 kHz range is short of its rows, and the added current raises
the expected offset on the 2 kHz range from 3.18 to 3.47 mV (runs/offset_sensitivity.txt). So the
landed design keeps the old currents, and the margins row is listed in signoff/pending.
