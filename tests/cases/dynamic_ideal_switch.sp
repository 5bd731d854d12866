* Ideal sampling switch standing in for bsw_fast, used only by the dynamic bench floor test
* A 20 ohm switch on clk into 2 pF has no distortion of its own, so the bench and the reader
* set the floor that is measured.
.subckt bsw_fast vin vout clk en vdd vss
S1 vin vout clk vss track
Cs vout vss 2p
.model track sw vt=0.9 vh=0 ron=20 roff=1e12
.ends bsw_fast
