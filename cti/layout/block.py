"""Rows of units with a routing channel above each, joined by met4 trunks.

Every pin pad gets a via1 and a met2 column straight up to the channel
above its row, where each net has a met3 track. A net with pins in more
than one channel, or with a riser from a MiM array, also gets a met4 trunk
at an x of its own that joins its tracks. Columns of one row never share an
x and trunks never share an x, so no two nets can touch.
"""

from dataclasses import dataclass, field

from . import primitives as prim
from .draw import Box, Drawing
from .units import Pin, paste

COLUMN_WIDTH = 280
COLUMN_PITCH = 420
TRACK_WIDTH = 400
TRACK_PITCH = 1600
TRACK_SPACE = 1200
TRUNK_WIDTH = 400
TRUNK_PITCH = 1500
QUIET_CLEARANCE = 6000        # from a quiet net's riser to any other trunk
ROW_GAP = 800                 # row extent to the first track, and last track to the next row
UNIT_GAP = 600
RING_MARGIN = 600
ISLAND_GAP = 2000
VIA1 = 150
VIA2 = 200
VIA3 = 200


class RoutingError(ValueError):
    pass


@dataclass
class Island:
    units: list
    ring: str = ""            # "p" (substrate tap ring), "n" (n-well tap ring) or none
    net: str = ""             # the ring's net
    gap: int = UNIT_GAP       # between units, 0 for abutting cells
    space: int = ISLAND_GAP   # clear space to the next island
    open: bool = True         # False keeps every trunk off the island's x range


@dataclass
class Row:
    islands: list
    pins: list = field(default_factory=list)
    risers: list = field(default_factory=list)
    extent: Box = None
    columns: dict = field(default_factory=dict)       # pin index -> column centre x
    tracks: dict = field(default_factory=dict)        # net -> (track index, x0, x1)
    track_count: int = 0
    clearance: int = ROW_GAP                          # from the channel below, more beside a deep n-well
    twin: int = -1                                    # index of an earlier row whose tracks this one copies
    rename: dict = field(default_factory=dict)        # net here -> its counterpart in the twin
    apart: list = field(default_factory=list)         # nets on tracks of their own above the rest


def snap(value, grid=5):
    return -((-value) // grid) * grid


class Block:
    def __init__(self, kit, name):
        self.kit = kit
        self.d = Drawing(kit, name)
        self.rows = []
        self.trunks = {}                               # net -> x
        self.closed = []                               # x ranges that no trunk may cross
        self.quiet = set()                             # nets kept clear of other trunks and given tracks of their own

    # PLACEMENT OF ONE ROW, AT HEIGHT y
    def place_row(self, row, y):
        d = self.d
        x = 0
        for island in row.islands:
            if island.ring:
                ring_width = 2 * d.rule("tap", "licon_enclosure") + d.rule("licon", "size")
                grow = d.rule("nwell", "tap_enclosure") if island.ring == "n" else d.rule("diff", "implant_enclosure")
                start = x + grow + ring_width + RING_MARGIN
                base = y + grow + ring_width + RING_MARGIN
            else:
                start, base = x, y
            cursor = start
            placed = None
            for unit in island.units:
                dx = cursor - unit.extent.x0
                dy = base - unit.extent.y0
                pins, risers = paste(d, unit, dx, dy)
                row.pins.extend(pins)
                row.risers.extend(risers)
                box = unit.extent.moved(dx, dy)
                placed = box if placed is None else placed.union(box)
                cursor = box.x1 + island.gap
            if not island.open:
                self.closed.append((placed.x0, placed.x1))
            if island.ring:
                ring = prim.guard_ring(d, placed.grow(RING_MARGIN), island.ring)
                side = ring.metal[1]
                row.pins.append(Pin(island.net, side))
                placed = ring.outer.grow(grow)
            row.extent = placed if row.extent is None else row.extent.union(placed)
            x = placed.x1 + island.space

    # COLUMNS: EARLIEST DEADLINE FIRST ALONG THE ROW
    def assign_columns(self, row):
        windows = []
        for index, pin in enumerate(row.pins):
            box = pin.box
            if box.height >= VIA1 + 2 * 85 and box.width >= VIA1 + 2 * 55:
                margin = 55 + VIA1 // 2
            elif box.height >= VIA1 + 2 * 55 and box.width >= VIA1 + 2 * 85:
                margin = 85 + VIA1 // 2
            else:
                raise RoutingError(f"pin {pin.net} pad {box} holds no via1")
            low, high = snap(box.x0 + margin), box.x1 - margin
            high -= high % 5
            if low > high:
                raise RoutingError(f"pin {pin.net} pad {box} holds no via1")
            windows.append((high, low, index))
        last = None
        for high, low, index in sorted(windows):
            x = low if last is None else max(low, last + COLUMN_PITCH)
            if x > high:
                pin = row.pins[index]
                raise RoutingError(f"no column left for {pin.net} at {pin.box}")
            row.columns[index] = x
            last = x

    # TRUNKS
    def assign_trunks(self, width):
        rows_of = {}
        for number, row in enumerate(self.rows):
            for pin in row.pins:
                rows_of.setdefault(pin.net, set()).add(number)
        taken = []
        for row in self.rows:
            for net, box in row.risers:
                self.trunks[net] = box.cx - box.cx % 5
                clearance = QUIET_CLEARANCE if net in self.quiet else TRUNK_PITCH
                taken.append((box.x0 - clearance, box.x1 + clearance))
        taken += [(x0 - TRUNK_PITCH, x1 + TRUNK_PITCH) for x0, x1 in self.closed]
        for net in sorted(rows_of, key=lambda n: (-len(rows_of[n]), n)):
            if net in self.trunks or len(rows_of[net]) < 2:
                continue
            xs = sorted(row.columns[i] for row in self.rows for i, pin in enumerate(row.pins) if pin.net == net)
            want = xs[len(xs) // 2]
            for offset in range(0, 4 * width, TRUNK_PITCH):
                chosen = None
                for x in (want + offset, want - offset):
                    if TRUNK_PITCH <= x <= width - TRUNK_PITCH and all(not (lo < x < hi) for lo, hi in taken):
                        chosen = x
                        break
                if chosen is not None:
                    break
            else:
                raise RoutingError(f"no trunk position left for {net}")
            self.trunks[net] = chosen
            taken.append((chosen - TRUNK_PITCH, chosen + TRUNK_PITCH))

    # TRACKS: LEFT EDGE PACKING IN EACH CHANNEL
    def spans(self, row, labels):
        spans = {}
        for index, pin in enumerate(row.pins):
            x = row.columns[index]
            low, high = spans.get(pin.net, (x, x))
            spans[pin.net] = (min(low, x), max(high, x))
        for net in list(spans):
            if net in self.trunks:
                low, high = spans[net]
                spans[net] = (min(low, self.trunks[net]), max(high, self.trunks[net]))
        intervals = {}
        for net, (low, high) in spans.items():
            x0, x1 = low - 200, high + 200
            if net in labels:
                x0 -= 1000
            if x1 - x0 < TRACK_PITCH:
                x1 = x0 + TRACK_PITCH
            intervals[net] = (x0, x1)
        return intervals

    def assign_tracks(self, row, labels, twin=None, extra=None):
        """Left-edge packing; a row with a twin first takes each counterpart's track where it fits.

        extra lengthens the tracks of some nets to the right by the given nm.
        """
        intervals = self.spans(row, labels)
        for net, length in (extra or {}).items():
            if net in intervals:
                x0, x1 = intervals[net]
                intervals[net] = (x0, x1 + length)
        occupied = {}                                  # track -> list of (x0, x1)

        def free(track, x0, x1):
            return all(x1 + TRACK_SPACE <= a or b + TRACK_SPACE <= x0 for a, b in occupied.get(track, []))

        def put(net, track):
            x0, x1 = intervals[net]
            occupied.setdefault(track, []).append((x0, x1))
            row.tracks[net] = (track, x0, x1)

        if twin is not None:
            for net in sorted(intervals):
                counterpart = row.rename.get(net, net)
                if net in row.apart or net in self.quiet or counterpart not in twin.tracks:
                    continue
                track = twin.tracks[counterpart][0]
                if free(track, *intervals[net]):
                    put(net, track)
        rest = [net for net in intervals if net not in row.tracks and net not in row.apart and net not in self.quiet]
        floor = twin.track_count if twin is not None else 0
        # short nets take the lowest tracks, so that local nodes get short columns and the long supply and
        # bias tracks lie above them
        for net in sorted(rest, key=lambda n: (intervals[n][1] - intervals[n][0], intervals[n][0], n)):
            track = floor
            while not free(track, *intervals[net]):
                track += 1
            put(net, track)
        top = max(occupied, default=-1) + 1
        # nets kept apart, quiet ones first, each sit above an empty track
        kept = sorted((net for net in set(row.apart) | self.quiet if net in intervals),
                      key=lambda net: (net not in self.quiet, net))
        for k, net in enumerate(kept):
            put(net, top + 1 + 2 * k)
        row.track_count = max(occupied, default=-1) + 1

    # DRAWING
    def draw_routes(self, row, channel_y, labels, labelled):
        d = self.d
        centre = {net: channel_y + TRACK_WIDTH // 2 + track * TRACK_PITCH for net, (track, _, _) in row.tracks.items()}
        for net, (track, x0, x1) in row.tracks.items():
            cy = centre[net]
            d.rect("met3", Box(x0, cy - TRACK_WIDTH // 2, x1, cy + TRACK_WIDTH // 2))
            if net in labels and net not in labelled:
                prim.pin(d, "met3", Box(x0, cy - TRACK_WIDTH // 2, x0 + 800, cy + TRACK_WIDTH // 2), net)
                labelled.add(net)
        for index, pin in enumerate(row.pins):
            x = row.columns[index]
            box = pin.box
            vy = box.cy - VIA1 // 2
            vy -= vy % 5
            d.rect("via1", Box(x - VIA1 // 2, vy, x + VIA1 // 2, vy + VIA1))
            cy = centre[pin.net]
            d.rect("met2", Box(x - COLUMN_WIDTH // 2, vy - 85, x + COLUMN_WIDTH // 2, cy + VIA2 // 2 + 85))
            d.rect("via2", Box(x - VIA2 // 2, cy - VIA2 // 2, x + VIA2 // 2, cy + VIA2 // 2))
        return centre

    def draw_trunks(self, centres, matched=()):
        """Each trunk from its lowest to its highest track; a matched pair of nets both span the two."""
        d = self.d
        spans = {}
        for net in self.trunks:
            ys = [centre[net] for centre in centres if net in centre]
            risers = [box for row in self.rows for riser_net, box in row.risers if riser_net == net]
            if len(ys) + len(risers) < 2:
                raise RoutingError(f"trunk of {net} joins nothing")
            spans[net] = (min(ys + [box.y1 - 1000 for box in risers]) - 200, max(ys + [box.y1 for box in risers]) + 200,
                          ys)
        for first, second in matched:
            if first not in spans or second not in spans:
                raise RoutingError(f"no trunks to match for {first} and {second}")
            low = min(spans[first][0], spans[second][0])
            high = max(spans[first][1], spans[second][1])
            for net in (first, second):
                spans[net] = (low, high, spans[net][2])
        for net, x in self.trunks.items():
            low, high, ys = spans[net]
            d.rect("met4", Box(x - TRUNK_WIDTH // 2, low, x + TRUNK_WIDTH // 2, high))
            for y in ys:
                d.rect("via3", Box(x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2))

    def build(self, rows, labels=(), matched=(), quiet=()):
        """Place rows bottom to top, route them and return the drawing."""
        self.rows = rows
        self.quiet = set(quiet)
        # x placement does not depend on y, so rows are placed once at y = 0 in a scratch pass
        scratch = Block(self.kit, "scratch")
        scratch.quiet = self.quiet
        for row in rows:
            probe = Row(row.islands)
            scratch.place_row(probe, 0)
            scratch.assign_columns(probe)
            scratch.rows.append(probe)
        width = max(row.extent.x1 for row in scratch.rows)
        scratch.assign_trunks(width)
        # a matched pair gets the same length of track: the shorter net's widest track grows by the difference
        extras = [{} for _ in rows]
        for pair in matched:
            lengths, widest = {}, {}
            for number, probe in enumerate(scratch.rows):
                for net, (x0, x1) in scratch.spans(probe, labels).items():
                    if net in pair:
                        lengths[net] = lengths.get(net, 0) + x1 - x0
                        if x1 - x0 > widest.get(net, (0, -1))[0]:
                            widest[net] = (x1 - x0, number)
            if set(lengths) != set(pair):
                raise RoutingError(f"no tracks to match for {' and '.join(pair)}")
            short, long = sorted(pair, key=lambda net: lengths[net])
            if lengths[long] > lengths[short]:
                extras[widest[short][1]][short] = lengths[long] - lengths[short]
        for number, (row, probe) in enumerate(zip(rows, scratch.rows)):
            probe.twin, probe.rename, probe.apart = row.twin, row.rename, row.apart
            scratch.assign_tracks(probe, labels, scratch.rows[row.twin] if row.twin >= 0 else None, extras[number])

        y = 0
        centres = []
        labelled = set()
        for row, probe in zip(rows, scratch.rows):
            self.place_row(row, y - probe.extent.y0)
            self.assign_columns(row)
            y = row.extent.y1 + ROW_GAP
            row.tracks = probe.tracks
            row.track_count = probe.track_count
            centres.append(self.draw_routes(row, y, labels, labelled))
            y += probe.track_count * TRACK_PITCH
            following = rows[rows.index(row) + 1].clearance if row is not rows[-1] else ROW_GAP
            y += max(ROW_GAP, following)
        self.trunks = scratch.trunks
        self.draw_trunks(centres, matched)
        missing = [net for net in labels if net not in labelled]
        if missing:
            raise RoutingError(f"no track to label for {', '.join(missing)}")
        return self.d
