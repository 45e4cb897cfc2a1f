"""The results of a signoff run by corner, for the datasheet.

    python3 -m measure.corner_table VALUES.CSV RUN CONFIG.TOML... > doc/results_by_corner.rst
"""
import csv
import sys
import tomllib

CORNERS = ("tt", "ss", "ff", "sf", "fs")


class TableError(Exception):
    pass


def rows(configs):
    """{row name: (sense 'max' or 'min', limit, unit, stretch)} from the
    [[spec]] rows of the configuration files and the files they include."""
    out = {}
    for path in configs:
        try:
            with open(path, "rb") as f:
                data = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise TableError(f"{path}: {e}") from None
        for spec in data.get("spec", []):
            senses = [k for k in ("max", "min") if k in spec]
            if len(senses) != 1:
                raise TableError(f"{path}: row {spec.get('name')} has no single max or min")
            out[spec["name"]] = (senses[0], spec[senses[0]], spec.get("unit", ""),
                                 spec.get("stretch", False))
    return out


def worst(values, sense):
    """The value nearest to failing its limit: the greatest for a max row,
    the least for a min row."""
    if not values:
        raise TableError("no values")
    return max(values) if sense == "max" else min(values)


def by_corner(records, specs):
    """{row: {corner: worst value}} from values.csv records."""
    out = {}
    for n, rec in enumerate(records, start=2):
        try:
            name, where, value = rec["row"], rec["where"], float(rec["value"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"line {n}: not a row, place and number: {rec}") from None
        corner = where.split()[0] if where else ""
        if name not in specs:
            raise TableError(f"line {n}: row {name} is in no configuration")
        if corner not in CORNERS:
            raise TableError(f"line {n}: {where!r} names no corner")
        out.setdefault(name, {}).setdefault(corner, []).append(value)
    return {name: {c: worst(v, specs[name][0]) for c, v in per.items()}
            for name, per in out.items()}


def rst(table, specs, run):
    head = ["row", "limit"] + list(CORNERS)
    lines = []
    for name in specs:
        if name not in table:
            continue
        sense, limit, unit, stretch = specs[name]
        label = name + (" (stretch)" if stretch else "")
        bound = f"{'<=' if sense == 'max' else '>='} {limit:g} {unit}".strip()
        cells = [f"{table[name][c]:.4g}" if c in table[name] else "" for c in CORNERS]
        lines.append([label, bound] + cells)
    widths = [max(len(x) for x in col) for col in zip(head, *lines)]
    rule = "  ".join("=" * w for w in widths)
    fmt = lambda r: "  ".join(x.ljust(w) for x, w in zip(r, widths)).rstrip()  # noqa: E731
    out = [f".. typed out by measure/corner_table.py from run {run}'s spec/values.csv", "",
           rule, fmt(head), rule] + [fmt(r) for r in lines] + [rule]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    try:
        specs = rows(argv[3:])
        try:
            with open(argv[1], newline="") as f:
                records = list(csv.DictReader(f))
        except OSError as e:
            raise TableError(f"{argv[1]}: {e}") from None
        print(rst(by_corner(records, specs), specs, argv[2]), end="")
    except TableError as e:
        sys.exit(f"corner_table: {e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
