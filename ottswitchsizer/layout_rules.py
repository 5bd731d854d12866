"""Layout rules and weights"""

# Supply nets
SUBSTRATE = "vss"
SUPPLY = "vdd"

# Contacts and pads, as Magic draws them (cut plus minimum enclosure)
MCON = 170
VIA1 = 260
VIA2 = 280
VIA3 = 320
PAD_LONG = 320
VIA1_SPACE = 60
BODY_PAD_W = 300
GATE_OFFSET = 400
POLY_BAR_TO_DIFF = 80
MCON_END = 60
LICON_SPACE = 170
POLY_AROUND_LICON = 80
LI_AROUND_LICON = 80

# Channels: metal1 tracks, metal2 stubs and jogs
STUB_W = 260
TRACK_W = 260
WIDE_TRACK_W = 500
M1_SPACE = 140
M2_SPACE = 140
M3_SPACE = 300
M3_WIDE_SPACE = 400
M4_SPACE = 300
TRACK_GAP = 460
SHORT_TRACK = 600
CHANNEL_MARGIN = 200
MAX_JOGS = 20
ROW_SHIFTS = tuple(range(0, 1000, 100))

# Supply spines: metal2 at the left edge, with a row of vias to each rail
WIDE_SPINE_W = 1200
RAIL_VIA_MARGIN = 60
SPINE_SPACE = 160
SPINE_END = 300
SPINE_TO_ROWS = 800

# Gaps between cell outlines
NEAR = 300
PFET_NFET = 400
WELL_WELL = 1400
ISLAND_NFET = 1000
ISLAND_NWELL = 4100
ISLAND_ISLAND = 5400
ROW_GAP = 600
WELL_SPACES = {"island": (("island", ISLAND_ISLAND), ("nwell", ISLAND_NWELL)), "nwell": (("island", ISLAND_NWELL),)}

# Wells
NWELL_MIN = 840
ISLAND_TAP_TO_DNW = 300
ISLAND_NWELL_HALF = 800
ISLAND_HOLE_MARGIN = 300

# Local interconnect between guard rings
RING_LI = 170
BRIDGE_H = 340

# Capacitors and their tabs. Other metal3 keeps 1.34 um from a MIM cap (capm.11), and via2 0.1 um (capm.8).
CAP_GAP = 1500
CAP_KEEPOUT = 1340
VIA2_TO_CAP = 100
TAB_W = 400
TAB_OVERLAP = 100
TAB_APART = 1000
CAP_STUB_TAIL = 100
LANDING_M2 = 400
LANDING_M3 = 500
CAP_STEP = 250
CAP_LIFTS = (0, 2000, 6000)

# The largest capacitor with its bottom plate on a supply gets its own metal3 strap to the supply's spine, where
# the port is labelled, so that no other device's current flows in its ground return
STRAP_W = 2000
STRAP_WEIGHT = 2
STAR_M2_MARGIN = 60
STAR_M3_MARGIN = 110

# Net weights of the bootstrapped switch: its boosted nodes, the gate of Mt, the phases that time
# hold entry, and the sampling path. Other nets weigh 1.
NET_WEIGHTS = {"mtg": 6, "g": 4, "gi": 4, "t": 4, "b": 2, "trk": 5, "trkb": 5, "hd": 5, "mtk": 5,
               "yg": 3, "ygi": 3, "vin": 2, "vout": 2}
SUPPLY_WEIGHT = 0.05
WIDE_NETS = {"g", "t", "vin", "vout"}

# Input and output take opposite channels, to keep their coupling (feedthrough in hold) low
APART = {"vin": "vout", "vout": "vin"}

# Placement and choice of plan; costs are in nm of weighted wire
SEEDS = (1, 2, 3)
ROW_WIDTHS = (35000, 45000, 55000)
ANNEAL_MOVES = 20000
ANNEAL_MOVES_PER_PAIR = 10
ANNEAL_SAMPLES = 100
ANNEAL_COOLING = 0.001
ROW_STEP = 6000
FEED_STEP = 20000
CAP_PAIR_WEIGHT = 2
OVER_COST = 20
HEIGHT_COST = 5
AREA_COST = 0.02
COVER_COST = 0.15
LIMIT_COST = 1000
BLOCK_LIMIT = 70000
