"""Print the placement maps of the output core, which layout/ample_core.tcl holds as typed."""

import math


def place(cols, rows, pairs, mixed, centre=None):
    """Fill a grid with point-symmetric pairs, nearest the centre first.

    pairs maps a character to its number of mirror pairs, the first entry
    taking the pairs nearest the centre. mixed is the two odd units that
    share the next pair, and centre the character of a centre tile.
    """
    cx, cy = (cols - 1) / 2, (rows - 1) / 2
    grid = {}
    if centre:
        grid[(int(cx), int(cy))] = centre
    taken = set(grid)
    slots = []
    order = sorted(((c, r) for r in range(rows) for c in range(cols)),
                   key=lambda p: ((p[0] - cx) ** 2 + (p[1] - cy) ** 2,
                                  math.atan2(p[1] - cy, p[0] - cx)))
    for p in order:
        if p in taken:
            continue
        q = (int(2 * cx - p[0]), int(2 * cy - p[1]))
        taken.update((p, q))
        slots.append((p, q))

    first = next(iter(pairs))
    need = dict(pairs)
    for index, (p, q) in enumerate(slots):
        if need[first]:
            char = first
        elif index == pairs[first]:
            grid[p], grid[q] = mixed
            continue
        else:
            # the group furthest behind its share takes the pair, so every
            # group spreads from the centre to the edge
            char = max((k for k in need if need[k]), key=lambda k: (need[k] / pairs[k], pairs[k]))
        need[char] -= 1
        grid[p] = grid[q] = char
    if any(need.values()):
        raise ValueError(f"pairs left over: {need}")
    return ["".join(grid[(c, r)] for c in range(cols)) for r in range(rows)]


def ring(lines):
    edge = "x" * (len(lines[0]) + 2)
    return [edge] + ["x" + line + "x" for line in lines] + [edge]


def main():
    maps = {
        "nmos": place(9, 9, {"D": 1, "C": 1, "0": 2, "1": 5, "2": 10, "3": 20}, ("C", "0"), "D"),
        "pmos": place(13, 6, {"D": 1, "0": 2, "1": 5, "2": 10, "3": 20}, ("D", "0")),
        "trim": place(5, 16, {"D": 8, "1": 4, "2": 4, "3": 4, "4": 4, "5": 4, "6": 4, "7": 4,
                              "c": 2, "b": 1}, ("a", "x")),
    }
    for name, lines in maps.items():
        print(f"set {name}_map {{")
        for line in ring(lines):
            print(f"  {line}")
        print("}")


if __name__ == "__main__":
    main()
