.subckt darter_quad vdd vss inp inn outp outn ibias en rsel vcm

* BIAS AND TUNING
* The cells take the range-scaled lines vbnr and vbpr, the common-mode loops the fixed ones.
xbias vdd vss ibias en rsel vcm vbn vbp vbnr vbpr vbcn vbcp vbt rselb enb bias_gen
xtune vdd vss vcm vbn vbp vbnr vbpr vbt vbcn vbcp en enb rsel rselb vc1 vc2 vbf tuning

* NODE 1
* The 2G input cell is two instances, so DC gain rests on their matching.
xin1 vdd vss inp inn n1p n1n vc1 vc2 cmc1 vbnr vbpr vbf vbcn vbcp rsel rselb gm_cell
xin2 vdd vss inp inn n1p n1n vc1 vc2 cmc1 vbnr vbpr vbf vbcn vbcp rsel rselb gm_cell
xt1  vdd vss n1p n1n n1n n1p vc1 vc2 cmc1 vbnr vbpr vbf vbcn vbcp rsel rselb gm_cell
xg12 vdd vss n2p n2n n1n n1p vc1 vc2 cmc1 vbnr vbpr vbf vbcn vbcp rsel rselb gm_cell
xcm1 vdd vss n1p n1n vcm cmc1 vbn vbp en enb cmfb
xc1  n1p n1n vss rselb node_cap mim_area=1414 gate_area=505 switched_mim_area=7906 switched_gate_area=2770

* NODE 2
xg21 vdd vss n1p n1n n2p n2n vc1 vc2 cmc2 vbnr vbpr vbf vbcn vbcp rsel rselb gm_cell
xg32 vdd vss outp outn n2n n2p vc1 vc2 cmc2 vbnr vbpr vbf vbcn vbcp rsel rselb gm_cell
xcm2 vdd vss n2p n2n vcm cmc2 vbn vbp en enb cmfb
xc2  n2p n2n vss rselb node_cap mim_area=4720 gate_area=1218 switched_mim_area=15846 switched_gate_area=5416

* NODE 3
xg23 vdd vss n2p n2n outp outn vc1 vc2 cmc3 vbnr vbpr vbf vbcn vbcp rsel rselb gm_cell
xt3  vdd vss outp outn outn outp vc1 vc2 cmc3 vbnr vbpr vbf vbcn vbcp rsel rselb gm_cell
xcm3 vdd vss outp outn vcm cmc3 vbn vbp en enb cmfb
xc3  outp outn vss rselb node_cap mim_area=951 gate_area=505 switched_mim_area=7905 switched_gate_area=2770

* WIRE LOAD ESTIMATES
cwn1p n1p vss 60f
cwn1n n1n vss 60f
cwn2p n2p vss 40f
cwn2n n2n vss 40f
cwn3p outp vss 40f
cwn3n outn vss 40f
cwvc1 vc1 vss 150f
cwvc2 vc2 vss 150f
.ends darter_quad
