* Ideal RC stand-in for bsw_fast, used only by the step reader test
* Settling: tau = (25 ohm + 475 ohm) * 2 pF = 1 ns from the rising clk 50 % point.
* Boost: v(g) - v(vin) charges to 1 V with tau = (1 ohm + 399 ohm) * 1 pF = 0.4 ns in track.
* The boost node is discharged only once clk is below 25 % of vdd, so that its final value
* at the 50 % point of the falling clk is not cut short by the switch model.
.subckt bsw_fast vin vout clk en vdd vss
S1 vin vout clk vss track
Cs vout vss 2p

Vone one vss 1
S2 one ch clk vss boost
Rg ch bst 399
Cg bst vss 1p
S3 bst vss vdd clk reset
Eg g vin bst vss 1

.model track sw vt=0.9 vh=0 ron=475 roff=1e12
.model boost sw vt=0.9 vh=0 ron=1 roff=1e12
.model reset sw vt=1.35 vh=0 ron=1 roff=1e12
.ends bsw_fast
