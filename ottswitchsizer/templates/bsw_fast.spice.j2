{{ header }}
.subckt bsw_fast vin vout clk en vdd vss

* sampling device, in deep n-well with its p-well on b
{{ mos("XMs", "vin g vout b", "nfet", "ms") }}
{{ mim("XCs", "vout vss", "cs") }}

* boost capacitor and its bottom plate
{{ mim("XCb", "t b", "cb") }}
{{ mos("XMi", "vin gi b b", "nfet", "mi") }}
{{ mos("XMb", "b hd vss vss", "nfet", "mb") }}

* top plate: pass to g in track, recharge in hold
{{ mos("XMt", "g mtg t t", "pfet", "mt") }}
{{ mos("XMc", "t g vdd t", "pfet", "mc") }}

* g: fast charge in track, pulled to vss through the cascode at the hold edge
{{ mos("XMp", "g vdd yg vss", "nfet", "mp") }}
{{ mos("XMd", "yg hd vss vss", "nfet", "md") }}
{{ mos("XM7", "yg hd vdd vdd", "pfet", "m7") }}

* gi: pre-drive in track, lift with g, pulled to vss with g
{{ mos("XMpi", "gi vdd ygi vss", "nfet", "mpi") }}
{{ mos("XMdi", "ygi hd vss vss", "nfet", "mdi") }}
{{ mos("XM11", "ygi hd vdd vdd", "pfet", "m11") }}
{{ mos("XM9", "gi mtg g t", "pfet", "m9") }}

* Mt gate: pulled to b in track, lifted to vdd at the hold edge, then held at t
{{ mos("XMtv", "mtg vdd mtn b", "nfet", "mtv") }}
{{ mos("XMtn", "mtn mtk b b", "nfet", "mtn") }}
{{ mos("XMtu", "mtg mtk vdd t", "pfet", "mtu") }}
{{ mos("XMtp", "mtg g t t", "pfet", "mtp") }}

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

* phases: clk and the latch, a buffer chain to the hold drive, and the Mt gate clock, which falls before hd rises and rises after hd falls
{{ mos("XMtrkbp1", "trkb clk vdd vdd", "pfet", "nand_p") }}
{{ mos("XMtrkbp2", "trkb q vdd vdd", "pfet", "nand_p") }}
{{ mos("XMtrkbn1", "trkb clk na vss", "nfet", "nand_n") }}
{{ mos("XMtrkbn2", "na q vss vss", "nfet", "nand_n") }}
{{ mos("XMtrkp", "trk trkb vdd vdd", "pfet", "track_p") }}
{{ mos("XMtrkn", "trk trkb vss vss", "nfet", "track_n") }}
{{ mos("XMhdp", "hd trk vdd vdd", "pfet", "hold_p") }}
{{ mos("XMhdn", "hd trk vss vss", "nfet", "hold_n") }}
{{ mos("XMmtkp1", "mtkp trkb vdd vdd", "pfet", "mtk_p") }}
{{ mos("XMmtkp2", "mtk hd mtkp vdd", "pfet", "mtk_p") }}
{{ mos("XMmtkn1", "mtk trkb vss vss", "nfet", "mtk_n") }}
{{ mos("XMmtkn2", "mtk hd vss vss", "nfet", "mtk_n") }}
{{ wiring }}
.ends bsw_fast
