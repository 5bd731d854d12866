"""Kit devices of the layout"""

from dataclasses import dataclass, field
from pathlib import Path

from ottswitchsizer.layout_geometry import GRID, MAG_UNIT, LayoutError, Rect, bound


@dataclass
class Device:
    name: str
    model: str
    kind: str
    nets: tuple
    w: int
    l: int
    nf: int = 1

    @property
    def body(self):
        return None if self.kind == "mim" else self.nets[3]


# Kit device generators

def gencell_args(device, low=False):
    """Parameters of magic::gencell for one device. A single finger has its gate contact at the top, or at the
    bottom if low; several fingers have both."""
    if device.kind == "mim":
        # The generator clamps at 30 um unless told otherwise
        limit = max(30.0, device.w / 1000, device.l / 1000)
        return f"w {device.w / 1000:g} l {device.l / 1000:g} nx 1 ny 1 wmax {limit:g} lmax {limit:g}"
    finger = round(device.w / device.nf / GRID) * GRID
    top, bottom = (1, 1) if device.nf > 1 else (0, 1) if low else (1, 0)
    return (f"w {finger / 1000:g} l {device.l / 1000:g} nf {device.nf} m 1 "
            f"guard 1 full_metal 1 topc {top} botc {bottom} viagate 0 viasrc 100 viadrn 100")


def device_key(device, low=False):
    return (device.model, gencell_args(device, low))


def read_mag(path):
    """Layers of a .mag file as {layer: [Rect]} in nm, and its FIXED_BBOX."""
    layers, fixed, layer, scale = {}, None, None, None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if not words:
                continue
            if words[0] == "magscale":
                scale = (int(words[1]), int(words[2]))
            elif words[0] == "<<":
                layer = words[1]
            elif words[0] == "rect" and layer is not None:
                x1, y1, x2, y2 = (int(word) * MAG_UNIT for word in words[1:5])
                layers.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
            elif words[:2] == ["string", "FIXED_BBOX"]:
                fixed = Rect(*(int(word) * MAG_UNIT for word in words[2:6]))
        except (ValueError, IndexError, TypeError):
            raise LayoutError(f"{path}:{number}: can't read '{line}'") from None
    if scale != (1, 2):
        raise LayoutError(f"{path}: expected magscale 1 2, found {scale}")
    if fixed is None:
        raise LayoutError(f"{path}: no FIXED_BBOX")
    layers.pop("checkpaint", None)
    return layers, fixed


@dataclass
class MosShape:
    cell: str
    fixed: Rect
    outline: Rect
    well: Rect
    stripes: list
    pads: list
    low_pads: list
    gates: Rect
    diff_top: int
    diff_bottom: int
    ring: Rect
    fingers: list = field(default_factory=list)


@dataclass
class MimShape:
    cell: str
    fixed: Rect
    outline: Rect
    plate: Rect
    capm: Rect
    top: Rect
    bottom: Rect


def _touching(rects, target):
    return bound(rect for rect in rects if rect.touches(target))


def mos_shape(cell, layers, fixed, kind):
    """Stripes, top gate contacts, gates and guard ring of a generated transistor."""
    diffc, tap, well, gate, diff = (("ndiffc", "psubdiff", "pwell", "nmos", "ndiff") if kind == "nfet"
                                    else ("pdiffc", "nsubdiff", "nwell", "pmos", "pdiff"))
    wanted = (diffc, tap, tap + "cont", "metal1", "polycont", "locali", "poly", well, gate, diff)
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise LayoutError(f"{cell}: the generated cell lacks {', '.join(missing)}")
    outline = bound(rect for rects in layers.values() for rect in rects)

    # Pair each diffusion contact with its metal1
    stripes = []
    for contact in sorted(layers[diffc], key=lambda rect: rect.cx):
        metal = _touching(layers["metal1"], contact)
        if metal is None:
            raise LayoutError(f"{cell}: a diffusion contact has no metal1")
        stripes.append((contact.cx, metal))

    # Sort the gate contacts above and below the channel
    pads = sorted(((contact, _touching(layers["poly"], contact), _touching(layers["locali"], contact))
                   for contact in layers["polycont"]), key=lambda pad: pad[0].cx)
    if not pads:
        raise LayoutError(f"{cell}: no gate contact")
    return MosShape(cell, fixed, outline, bound(layers[well]), stripes, [pad for pad in pads if pad[0].cy > 0],
                    [pad for pad in pads if pad[0].cy < 0], bound(layers[gate]), max(rect.y2 for rect in layers[diff]),
                    min(rect.y1 for rect in layers[diff]), bound(layers[tap] + layers[tap + "cont"]),
                    sorted(layers[gate], key=lambda rect: rect.cx))


def mim_shape(cell, layers, fixed):
    """Plates and their metal4 of a generated capacitor."""
    missing = [name for name in ("metal3", "mimcap", "mimcapcontact", "metal4", "via3") if name not in layers]
    if missing:
        raise LayoutError(f"{cell}: the generated capacitor lacks {', '.join(missing)}")
    outline = bound(rect for rects in layers.values() for rect in rects)
    via = bound(layers["via3"])
    return MimShape(cell, fixed, outline, bound(layers["metal3"]), bound(layers["mimcap"]),
                    bound(layers["mimcapcontact"]), _touching(layers["metal4"], via).union(via))
