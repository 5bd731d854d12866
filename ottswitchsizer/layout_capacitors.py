"""Capacitor sites of the layout"""

import itertools
from dataclasses import dataclass

from ottswitchsizer.layout_devices import Device, MimShape
from ottswitchsizer.layout_geometry import GRID, LayoutError, Rect, bound, centred, separated
from ottswitchsizer.layout_place import Placed, net_weight
from ottswitchsizer.layout_route import clip, free_columns, free_columns_within, nearest
from ottswitchsizer.layout_rules import (
    AREA_COST, BLOCK_LIMIT, CAP_GAP, CAP_KEEPOUT, CAP_LIFTS, CAP_STEP, CAP_STUB_TAIL, COVER_COST, LANDING_M2, LANDING_M3,
    LIMIT_COST, M2_SPACE, M3_SPACE, M3_WIDE_SPACE, M4_SPACE, PAD_LONG, STAR_M2_MARGIN, STAR_M3_MARGIN, STRAP_W,
    STRAP_WEIGHT, TAB_APART, TAB_OVERLAP, TAB_W, TRACK_GAP, VIA1, VIA2, VIA2_TO_CAP, VIA3,
)


@dataclass
class CapSite:
    """A capacitor at one offset, with its landings: (x, track) for each plate. A strapped capacitor's bottom
    plate has a strap to its supply's spine instead of a landing."""
    device: Device
    shape: MimShape
    dx: int
    dy: int
    top: tuple
    bottom: tuple
    cost: float
    strap: Rect = None

    def at(self, rect):
        return rect.moved(self.dx, self.dy)

    @property
    def keepout(self):
        """Where other metal3 may not go: near the MIM layer, or within spacing of the plate, which is wider than
        3 um and so needs the wide-metal spacing (met3.3d)."""
        keepout = [self.at(self.shape.capm).grown(CAP_KEEPOUT), self.at(self.shape.plate).grown(M3_WIDE_SPACE)]
        return keepout + ([self.strap.grown(M3_WIDE_SPACE)] if self.strap else [])

    def top_tab(self):
        x, track = self.top
        plate = self.at(self.shape.top)
        if track.y < plate.y1:
            return Rect(x - TAB_W // 2, track.y - TAB_W // 2 - CAP_STUB_TAIL, x + TAB_W // 2, plate.y1 + TAB_W)
        return Rect(x - TAB_W // 2, plate.y2 - TAB_W, x + TAB_W // 2, track.y + TAB_W // 2 + CAP_STUB_TAIL)

    def bottom_tab(self):
        x, track = self.bottom
        plate = self.at(self.shape.plate)
        if track.y < plate.y1:
            return Rect(x - LANDING_M3 // 2, track.y - LANDING_M3 // 2, x + LANDING_M3 // 2, plate.y1 + TAB_OVERLAP)
        return Rect(x - LANDING_M3 // 2, plate.y2 - TAB_OVERLAP, x + LANDING_M3 // 2, track.y + LANDING_M3 // 2)

    def metal3(self):
        """Metal3 of this site that other capacitors must keep clear of: the plate, its tab or strap and the
        top landing."""
        x, track = self.top
        return [self.at(self.shape.plate), self.strap if self.strap else self.bottom_tab(),
                centred(x, track.y, LANDING_M3, LANDING_M3)]

    def metal4(self):
        return [self.at(self.shape.outline), self.top_tab()]


class Capacitors:
    """Capacitors over the rows of a Builder, on short tabs to their nets' tracks, the largest on each supply
    strapped to its spine. The Builder supplies the plan, tracks, spines and metal2 that these methods use."""

    def place_capacitors(self, mims):
        """Put every capacitor at the offset with the shortest weighted tabs; try each order of placing them."""
        if not mims:
            return
        self.strapped = strapped_capacitors(mims, self.spines)
        orders = itertools.permutations(mims) if len(mims) <= 4 else [sorted(mims, key=lambda d: -d.w * d.l)]
        best = None
        for order in orders:
            sites = []
            for device in order:
                site = self.best_site(device, sites)
                if site is None:
                    break
                sites.append(site)
            else:
                total = sum(site.cost for site in sites)
                if best is None or total < best[0]:
                    best = (total, sites)
        if best is None:
            raise LayoutError("no place for the capacitors with tabs to their nets' tracks")
        for site in best[1]:
            self.draw_site(site)

    def rows_box(self):
        return bound([placed.at(placed.shape.outline) for placed in self.plan.placed]
                     + [rect for _, rect in self.plan.paint])

    def best_site(self, device, sites):
        """The cheapest clear site for a capacitor. Its top plate's tab drops onto a track of its net from
        above or below, at the least height that keeps the landing clear of the plate, or a little further."""
        shape = self.shape(device)
        top_net, bottom_net = device.nets
        box = bound([self.rows_box()] + [site.at(site.shape.outline) for site in sites])
        landed = [site.top for site in sites] + [site.bottom for site in sites if site.bottom]
        free = {id(track): self.track_free(track, landed) for track in self.tracks}
        top_tracks = [track for track in self.tracks if track.net == top_net]
        bottom_tracks = [track for track in self.tracks if track.net == bottom_net]
        if not top_tracks or not (bottom_tracks or device.name in self.strapped):
            raise LayoutError(f"{device.name}: a plate's net has no track to land on")
        best = None
        for track in top_tracks:
            under = -(-(track.y + LANDING_M3 // 2 + CAP_KEEPOUT - shape.capm.y1) // GRID) * GRID
            over = (track.y - LANDING_M3 // 2 - CAP_KEEPOUT - shape.capm.y2) // GRID * GRID
            for dy in [under + lift for lift in CAP_LIFTS] + [over - lift for lift in CAP_LIFTS]:
                limit = None if best is None else best.cost
                for site in self.sites(device, box, free, track, dy, bottom_tracks, limit):
                    if (best is None or site.cost < best.cost) and clear_of(site, sites):
                        best = site
        return best

    def sites(self, device, box, free, track, dy, bottom_tracks, limit):
        """Sites at one height with the top plate's tab on track and the bottom plate's on its cheapest place,
        each cheaper than limit."""
        shape = self.shape(device)
        top_net, bottom_net = device.nets
        capm, plate, top = shape.capm, shape.plate, shape.top
        top_reach = top.y1 + dy - track.y if track.y < top.y1 + dy else track.y - top.y2 - dy
        found = []
        for dx in range(box.x1 - shape.outline.x2, box.x2 - shape.outline.x1 + 1, CAP_STEP):
            spot = nearest(clip(free[id(track)], top.x1 + dx + TAB_W // 2, top.x2 + dx - TAB_W // 2),
                           track.low, track.high)
            if spot is None:
                continue
            top_cost = net_weight(top_net) * (top_reach + spot[1])
            if limit is not None and top_cost >= limit:
                continue
            if device.name in self.strapped:
                for strap in self.straps(shape, dx, dy, self.spines[bottom_net], (spot[0], track)):
                    site = CapSite(device, shape, dx, dy, (spot[0], track), None,
                                   top_cost + STRAP_WEIGHT * strap.width, strap)
                    if self.finish(site, box, limit):
                        found.append(site)
                continue
            for other in bottom_tracks:
                if other.y + VIA2 // 2 + VIA2_TO_CAP <= capm.y1 + dy:
                    reach = plate.y1 + dy - other.y
                elif other.y - VIA2 // 2 - VIA2_TO_CAP >= capm.y2 + dy:
                    reach = other.y - plate.y2 - dy
                else:
                    continue
                columns = clip(free[id(other)], plate.x1 + dx + LANDING_M3 // 2, plate.x2 + dx - LANDING_M3 // 2)
                place = nearest(free_columns_within(columns, spot[0] - TAB_APART + 1, spot[0] + TAB_APART - 1),
                                other.low, other.high)
                if place is None:
                    continue
                site = CapSite(device, shape, dx, dy, (spot[0], track), (place[0], other),
                               top_cost + net_weight(bottom_net) * (reach + place[1]))
                if self.finish(site, box, limit):
                    found.append(site)
        return found

    def finish(self, site, box, limit):
        """Add the costs of area and cover to a site; True if it stays cheaper than limit."""
        grown = box.union(site.at(site.shape.outline)).union(site.top_tab()).union(site.metal3()[1])
        site.cost += AREA_COST * (grown.width * grown.height - box.width * box.height) / 1000
        site.cost += LIMIT_COST * (max(0, grown.width - BLOCK_LIMIT) + max(0, grown.height - BLOCK_LIMIT))
        if limit is None or site.cost < limit:
            site.cost += self.cover(site)
        return limit is None or site.cost < limit

    def straps(self, shape, dx, dy, spine, top):
        """Straps from a bottom plate to its spine: wide metal3 bands level with the plate's foot, middle and head,
        each clear of the capacitor's own top landing. The via2 array at the spine's end keeps off the MIM layer."""
        plate, capm = shape.plate.moved(dx, dy), shape.capm.moved(dx, dy)
        x, track = top
        landing = centred(x, track.y, LANDING_M3, LANDING_M3)
        found = []
        for y in (plate.y1, plate.cy - STRAP_W // 2, plate.y2 - STRAP_W):
            if plate.x1 >= spine.x2:
                strap = Rect(spine.x1, y, plate.x1 + TAB_OVERLAP, y + STRAP_W)
            elif plate.x2 <= spine.x1:
                strap = Rect(plate.x2 - TAB_OVERLAP, y, spine.x2, y + STRAP_W)
            else:
                strap = Rect(min(spine.x1, plate.x1), y, max(spine.x2, plate.x1), y + STRAP_W)
            if not separated(star_vias(spine, strap), capm, VIA2_TO_CAP):
                continue
            if not separated(strap, landing, M3_WIDE_SPACE):
                continue
            found.append(strap)
        return found

    def cover(self, site):
        """Cost of the other nets' tracks under a capacitor's bottom plate and its strap, which they couple to."""
        total = 0.0
        for rect in [site.at(site.shape.plate)] + ([site.strap] if site.strap else []):
            for track in self.tracks:
                if track.net not in site.device.nets and rect.y1 <= track.y <= rect.y2:
                    total += net_weight(track.net) * max(0, min(track.high, rect.x2) - max(track.low, rect.x1))
        return COVER_COST * total

    def track_free(self, track, landed):
        """Free columns along a track's room, clear of other nets' metal2 and earlier landings."""
        same = [other for other in self.tracks if other.channel == track.channel and other.y == track.y and other is not track]
        low = max([other.high + TRACK_GAP for other in same if other.high < track.low] + [self.left])
        high = min([other.low - TRACK_GAP for other in same if other.low > track.high] + [10 ** 9])
        reach = LANDING_M2 + M2_SPACE
        blocked = [(x - reach + 1, x + reach - 1) for x, other in landed if abs(other.y - track.y) < reach]
        others = blocked + [(first, last) for first, last, net in track.blocked if net != track.net]
        own = [x for x in track.vias if low <= x <= high and not any(first <= x <= last for first, last in others)]
        free = free_columns(low, high, blocked + [(first, last) for first, last, _ in track.blocked])
        return sorted(free + [(x, x) for x in own])

    def draw_site(self, site):
        placed = Placed(site.device, site.shape, site.dx, site.dy)
        self.plan.placed.append(placed)
        if site.strap:
            self.draw_strap(site.device.nets[1], site.strap)
        for plate, landing in (("top", site.top), ("bottom", site.bottom)):
            if landing is None:
                continue
            x, track = landing
            if x < track.low or x > track.high:
                low, high = min(x, track.low), max(x, track.high)
                self.plan.add("metal1", Rect(low - PAD_LONG // 2, track.y - track.width // 2,
                                             high + PAD_LONG // 2, track.y + track.width // 2))
                self.plan.wire(track.net, high - low - (track.high - track.low))
                track.low, track.high = low, high
            self.plan.add("via1", centred(x, track.y, VIA1, VIA1))
            self.plan.add("metal2", centred(x, track.y, LANDING_M2, LANDING_M2))
            self.plan.add("via2", centred(x, track.y, VIA2, VIA2))
            self.plan.add("metal3", centred(x, track.y, LANDING_M3, LANDING_M3))
            if plate == "top":
                tab = site.top_tab()
                self.plan.add("via3", centred(x, track.y, VIA3, VIA3))
                self.plan.add("metal4", tab)
            else:
                tab = site.bottom_tab()
                self.plan.add("metal3", tab)
            self.plan.wire(track.net, tab.height)

    def draw_strap(self, net, strap):
        """The plate's own strap, and the star where it meets the spine: a via2 array under the port's label,
        the only place where the rest of the supply joins it. The spine grows to reach the star if needed."""
        spine = self.spines[net]
        star = Rect(spine.x1, strap.y1, spine.x2, strap.y2)
        self.plan.add("metal3", strap)
        self.plan.add("via2", star_vias(spine, strap))
        if star.y1 < spine.y1 or star.y2 > spine.y2:
            reach = Rect(spine.x1, min(spine.y1, star.y1), spine.x2, max(spine.y2, star.y2))
            self.plan.add("metal2", reach)
            self.metal2.append((net, reach))
            self.plan.wire(net, reach.height - spine.height)
        self.stars[net] = star
        self.plan.wire(net, strap.width)


def strapped_capacitors(mims, spines):
    """Names of the capacitors that get their own strap: on each supply with a spine, the largest one with its
    bottom plate there. A supply has one port, so only one strap can meet the rest of it there."""
    largest = {}
    for device in mims:
        net = device.nets[1]
        if net in spines and (net not in largest or device.w * device.l > largest[net].w * largest[net].l):
            largest[net] = device
    return {device.name for device in largest.values()}


def star_vias(spine, strap):
    """The via2 array joining a spine to a plate's strap, within both by their enclosures."""
    return Rect(spine.x1 + STAR_M2_MARGIN, strap.y1 + STAR_M3_MARGIN, spine.x2 - STAR_M2_MARGIN,
                strap.y2 - STAR_M3_MARGIN)


def clear_of(site, sites):
    """True if a capacitor's site keeps its distances to the capacitors already placed."""
    mine = site.metal3()
    for other in sites:
        if not separated(site.at(site.shape.outline), other.at(other.shape.outline), CAP_GAP):
            return False
        if any(not separated(rect, zone, 0) for rect in mine[1:] for zone in other.keepout):
            return False
        if any(not separated(rect, zone, 0) for rect in other.metal3()[1:] for zone in site.keepout):
            return False
        if any(not separated(first, second, M4_SPACE) for first in site.metal4() for second in other.metal4()):
            return False
        if any(not separated(first, second, M3_SPACE) for first in mine[1:] for second in other.metal3()[1:]):
            return False
    return True
