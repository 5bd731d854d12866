{{ header }}
.subckt bsw_fast vin vout clk en vdd vss

* sampling device, in deep n-well with its p-well on b
{{ mos("XMs", "vin g vout b", "nfet", "ms") }}
{{ mim("XCs", "vout vss", "cs") }}

* boost capacitor and its bottom plate
{{ mim("XCb", "t b", "cb") }}
{{ mos("XMi", "vin gi b b", "nfet", "mi") }}
{{ mos("XMb", "b hb vss vss", "nfet", "mb") }}

* top plate: pass to g in track, recharge in hold
{{ mos("XMt", "g mtg t t", "pfet", "mt") }}
{{ mos("XMc", "t g vdd t", "pfet", "mc") }}

* gate discharge: to b first, then to vss
{{ mos("XMgb", "g mtg b b", "nfet", "mgb") }}
{{ mos("XMgib", "gi mtg b b", "nfet", "mgib") }}
{{ mos("XMp", "g vdd x vss", "nfet", "mp") }}
{{ mos("XMd", "x hb vss vss", "nfet", "md") }}

* fast charge of g: pulled up in track, held by a keeper through the hold delay, then pulled down
{{ mos("XM7p", "yg trkb vdd vdd", "pfet", "m7p") }}
{{ mos("XM7k", "yg dl%d vdd vdd" % (stages - 1), "pfet", "keeper") }}
{{ mos("XM7n1", "yg trkb ng vss", "nfet", "m7n") }}
{{ mos("XM7n2", "ng dl%d vss vss" % (stages - 1), "nfet", "m7n") }}
{{ mos("XM8", "g vdd yg vss", "nfet", "m8") }}

* pre-drive of gi, then lift with g
{{ mos("XM11", "ygi trkb vdd vdd", "pfet", "m11") }}
{{ mos("XM11k", "ygi dl%d vdd vdd" % (stages - 1), "pfet", "keeper") }}
{{ mos("XM12n1", "ygi trkb ngi vss", "nfet", "m12") }}
{{ mos("XM12n2", "ngi dl%d vss vss" % (stages - 1), "nfet", "m12") }}
{{ mos("XM10", "gi vdd ygi vss", "nfet", "m10") }}
{{ mos("XM9", "gi mtg g t", "pfet", "m9") }}

* Mt gate: pulled to b in track, kicked up at hold entry and held at t
{{ mos("XMtc", "mtg gi b b", "nfet", "mtc") }}
{{ mos("XMtv", "mtg vdd mtn b", "nfet", "mtv") }}
{{ mos("XMtn", "mtn trk b b", "nfet", "mtn") }}
{{ mos("XMtp", "mtg g t t", "pfet", "mtp") }}
{{ mim("XC1", "mtg k", "c1") }}
{{ mos("XMkp", "k trk vdd vdd", "pfet", "mkp") }}
{{ mos("XMkn", "k trk vss vss", "nfet", "mkn") }}

* clock gate: latch open while clk is low, cleared while en is low
{{ mos("XMclkp", "clkb clk vdd vdd", "pfet", "logic_p") }}
{{ mos("XMclkn", "clkb clk vss vss", "nfet", "logic_n") }}
{{ mos("XMlatn", "ln clkb en vss", "nfet", "logic_n") }}
{{ mos("XMlatp", "ln clk en vdd", "pfet", "logic_p") }}
{{ mos("XMqbp1", "qb en vdd vdd", "pfet", "logic_p") }}
{{ mos("XMqbp2", "qb ln vdd vdd", "pfet", "logic_p") }}
{{ mos("XMqbn1", "qb en nq vss", "nfet", "logic_n") }}
{{ mos("XMqbn2", "nq ln vss vss", "nfet", "logic_n") }}
{{ mos("XMfbp1", "fp qb vdd vdd", "pfet", "logic_p") }}
{{ mos("XMfbp2", "ln clkb fp vdd", "pfet", "logic_p") }}
{{ mos("XMfbn2", "ln clk fn vss", "nfet", "logic_n") }}
{{ mos("XMfbn1", "fn qb vss vss", "nfet", "logic_n") }}
{{ mos("XMqp", "q qb vdd vdd", "pfet", "logic_p") }}
{{ mos("XMqn", "q qb vss vss", "nfet", "logic_n") }}

* track phase: clk and the latch
{{ mos("XMtrkbp1", "trkb clk vdd vdd", "pfet", "nand_p") }}
{{ mos("XMtrkbp2", "trkb q vdd vdd", "pfet", "nand_p") }}
{{ mos("XMtrkbn1", "trkb clk na vss", "nfet", "nand_n") }}
{{ mos("XMtrkbn2", "na q vss vss", "nfet", "nand_n") }}
{{ mos("XMtrkp", "trk trkb vdd vdd", "pfet", "drive_p") }}
{{ mos("XMtrkn", "trk trkb vss vss", "nfet", "drive_n") }}

* hold phase: rises after the delay line, falls at once
* The delay comes from MOS capacitors on short stages, not from long channels, to keep the Miller overshoot of the stages low.
{% for stage in range(1, stages + 1) -%}
{{ mos("XMdl%dp" % stage, "dl%d %s vdd vdd" % (stage, "trkb" if stage == 1 else "dl%d" % (stage - 1)), "pfet", "delay_p") }}
{{ mos("XMdl%dn" % stage, "dl%d %s vss vss" % (stage, "trkb" if stage == 1 else "dl%d" % (stage - 1)), "nfet", "delay_n") }}
{{ mos("XMdc%d" % stage, "vss dl%d vss vss" % stage, "nfet", "delay_cap") }}
{% endfor -%}
{{ mos("XMhbp1", "hbp trk vdd vdd", "pfet", "hold_p") }}
{{ mos("XMhbp2", "hb dl%d hbp vdd" % stages, "pfet", "hold_p") }}
{{ mos("XMhbn1", "hb trk vss vss", "nfet", "hold_n") }}
{{ mos("XMhbn2", "hb dl%d vss vss" % stages, "nfet", "hold_n") }}

.ends bsw_fast
