.subckt tuning vdd vss vcm vbn vbp vbnr vbpr vbt vbcn vbcp en enb rsel rselb vc1 vc2 vbf

* REPLICA CELL
* cmc on vss turns the steered sinks off, so both outputs carry current at balance.
xrep vdd vss rinp rinn routp routn vc1 vc2 vss vbnr vbpr vbf vbcn vbcp rsel rselb gm_cell

* TUNING AMPLIFIER
xamp vdd vss vcm vbn vbp vbt en enb rsel rselb vc1 vc2 vbf rinp rinn routp routn tune_amp
.ends tuning
