"""The binary-weighted capacitor array, its replica and their common-centroid placement."""
import math
from dataclasses import dataclass
from pathlib import Path

TERMINATING = "BT"
DUMMY = "D"
TOP = "VX"
REPLICA_TOP = "VXR"
REPLICA_BOTTOM = "BOT"
SUPPLY = "VSS"
CENTROID_LIMIT = 0.1  # unit pitches, for every bit of two units or more
MAP_HEADER = "# Placement of the capacitor array, rows from the top; written by pilar layout, not by hand."


class PlacementError(ValueError):
    pass


def bit_net(bit):
    return f"B{bit}"


def nets(bits):
    """Bottom-plate nets, MSB first, then the terminating unit's."""
    return [bit_net(bit) for bit in reversed(range(bits))] + [TERMINATING]


def ports(bits):
    return (TOP, *nets(bits), SUPPLY)


REPLICA_PORTS = (REPLICA_TOP, REPLICA_BOTTOM, SUPPLY)


def units(bits):
    """Units of each bottom-plate net: 2**k for bit k and one terminating unit."""
    out = {bit_net(bit): 2 ** bit for bit in reversed(range(bits))}
    out[TERMINATING] = 1
    return out


def side(bits):
    """Active units a side of the square array."""
    size = math.isqrt(2 ** bits)
    if bits < 4 or bits % 2 or size * size != 2 ** bits:
        raise PlacementError(f"a square common-centroid array needs an even resolution of 4 bits or more, "
                             f"not {bits}")
    return size


# PLACEMENT
@dataclass(frozen=True)
class Placement:
    """Nets of a square grid, rows from the bottom, with the ring of dummies at its edge."""
    grid: tuple  # of row tuples

    @property
    def size(self):
        return len(self.grid)

    def at(self, row, column):
        return self.grid[row][column]

    def cells(self):
        for row, line in enumerate(self.grid):
            for column, net in enumerate(line):
                yield row, column, net


def _quads(size):
    """Groups of four cells mirrored about both axes, from the centre outward. Within a ring the
    order is by distance, then by position, so that the result does not depend on set order."""
    half = size / 2 - 0.5
    out = []
    for row in range(size // 2):
        for column in range(size // 2):
            ring = max(abs(row - half), abs(column - half))
            distance = math.hypot(row - half, column - half)
            cells = ((row, column), (row, size - 1 - column), (size - 1 - row, column),
                     (size - 1 - row, size - 1 - column))
            out.append((ring, distance, row, column, cells))
    out.sort()
    return [entry[-1] for entry in out]


def placement(bits):
    """Common-centroid placement of 2**bits units and a ring of dummies.

    The centre group of four holds bit 1 on one diagonal and the single units of bit 0 and of the
    terminating unit on the other. Every other group of four, mirrored about both axes, goes to
    bits 2 and up. Groups are dealt from the centre outward, each to the bit that is furthest
    behind its share, so that every bit spreads over all distances from the centre and meets the
    array's edge and its gradients in proportion to its weight."""
    size = side(bits)
    grid = [[None] * size for _ in range(size)]
    quads = _quads(size)
    centre, rest = quads[0], quads[1:]
    (low_left, low_right, high_left, high_right) = sorted(centre)
    grid[low_left[0]][low_left[1]] = bit_net(1)
    grid[high_right[0]][high_right[1]] = bit_net(1)
    grid[high_left[0]][high_left[1]] = bit_net(0)
    grid[low_right[0]][low_right[1]] = TERMINATING

    need = {bit_net(bit): 2 ** bit // 4 for bit in range(2, bits)}
    total = sum(need.values())
    if total != len(rest):
        raise PlacementError(f"{len(rest)} groups of four for {total}")
    dealt = {net: 0 for net in need}
    for index, quad in enumerate(rest):
        net = max(need, key=lambda n: (need[n] * (index + 1) / total - dealt[n], need[n]))
        dealt[net] += 1
        for row, column in quad:
            grid[row][column] = net

    ring = [[DUMMY] * (size + 2)]
    rows = ring + [[DUMMY, *line, DUMMY] for line in grid] + ring
    return Placement(tuple(tuple(line) for line in rows))


# CHECK
def check(placed, bits):
    """Faults of a placement: each unit placed exactly once, every bit of two units or more
    mirrored about the centre with its centroid within CENTROID_LIMIT pitches of it, and a closed
    ring of dummies around the units. An empty list passes."""
    size = side(bits) + 2
    faults = []
    if placed.size != size or any(len(line) != size for line in placed.grid):
        return [f"the grid is not {size} x {size}"]
    want = units(bits)
    positions = {}
    for row, column, net in placed.cells():
        edge = row in (0, size - 1) or column in (0, size - 1)
        if edge and net != DUMMY:
            faults.append(f"the dummy ring is open at row {row}, column {column} ({net})")
        elif not edge and net == DUMMY:
            faults.append(f"a dummy at row {row}, column {column} inside the array")
        elif not edge and net not in want:
            faults.append(f"unknown net {net!r} at row {row}, column {column}")
        elif not edge:
            positions.setdefault(net, []).append((row, column))
    centre = (size - 1) / 2
    for net, count in want.items():
        cells = positions.get(net, [])
        if len(cells) != count:
            faults.append(f"{net} has {len(cells)} units, not {count}")
            continue
        if count < 2:
            continue
        row = sum(r for r, _ in cells) / count - centre
        column = sum(c for _, c in cells) / count - centre
        offset = math.hypot(row, column)
        if offset > CENTROID_LIMIT:
            faults.append(f"{net}'s centroid lies {offset:.5f} pitches from the centre (limit {CENTROID_LIMIT})")
        taken = set(cells)
        lone = sorted(cell for cell in cells if (size - 1 - cell[0], size - 1 - cell[1]) not in taken)
        if lone:
            faults.append(f"{net} at row {lone[0][0]}, column {lone[0][1]} has no unit at its mirror position")
    return faults


# MAP VIEW
def label(net):
    return net[1:] if net.startswith("B") and net != TERMINATING else net[-1]


def map_text(placed, source):
    lines = [MAP_HEADER, f"# from {source}; D dummy (both plates on VSS), 0 to 7 bit, T terminating unit"]
    for line in reversed(placed.grid):
        lines.append(" ".join(label(net) for net in line))
    return "\n".join(lines) + "\n"


def read_map(text, bits):
    """A placement from its map view; a line that is not a row of known labels fails."""
    known = {label(net): net for net in nets(bits)} | {DUMMY: DUMMY}
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        strange = [field for field in fields if field not in known]
        if strange:
            raise PlacementError(f"line {number}: unknown label {strange[0]!r}")
        rows.append(tuple(known[field] for field in fields))
    if not rows:
        raise PlacementError("the map has no rows")
    return Placement(tuple(reversed(rows)))


def write_map(placed, path, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(map_text(placed, source))
    return path
