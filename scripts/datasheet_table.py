#!/usr/bin/env python3
"""Electrical characteristics and open items of doc/datasheet.rst, from the figures of one sign-off run."""
import argparse
import csv
import json
import pathlib
import re
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN = ".. table made by scripts/datasheet_table.py"
END = ".. end of the table"
OPEN_BEGIN = ".. list made by scripts/datasheet_table.py"
OPEN_END = ".. end of the list"
README_BEGIN = "<!-- table made by scripts/datasheet_table.py"
README_END = "<!-- end of the table -->"
CORNERS = ("tt", "ss", "ff")

SOURCES = {
    "model.offset_mv": "model, parameters from the extracted core",
    "model": "model against the extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed controller",
}
CIRCUIT = "extracted core"


class TableError(Exception):
    pass


def rows_of(*paths):
    """Specification rows of the locked limits and the project's own rows, in file order."""
    rows = []
    for path in paths:
        try:
            data = tomllib.loads(pathlib.Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            row = dict(row)
            row["project"] = pathlib.Path(path).name != "ample.limits.toml"
            rows.append(row)
    if not rows:
        raise TableError("no rows")
    return rows


def read_values(path):
    """Values of one run by row, as (where, value) pairs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {record.get('row')} has no number ({record.get('value')!r})") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def corner_of(where):
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def summary(values):
    """Least, typical and greatest value of one row, and how the typical value was taken."""
    if not values:
        raise TableError("a row with no values")
    numbers = [value for _, value in values]
    typical = [value for where, value in values if corner_of(where) == "tt"]
    spread = re.search(r"(sigma|mean) of (\d+ samples)", values[0][0])
    if spread:
        statistic = ("1-sigma" if spread[1] == "sigma" else "mean") + f" of {spread[2]}"
        return min(numbers), typical[0] if typical else None, max(numbers), statistic
    if any("sample" in where for where, _ in values):
        statistic = f"{len(typical) or len(values)} samples a corner"
    elif any("=" in where for where, _ in values):
        statistic = "at " + settings_of(values)
    else:
        return min(numbers), typical[0] if typical else None, max(numbers), "no mismatch"
    return min(numbers), statistics.fmean(typical) if typical else None, max(numbers), \
        statistic + ", typical is the tt mean"


def settings_of(values):
    """The bench settings of a row's runs, from places such as 'tt loop_seed=7.0', as 'loop_seed 7, 8'."""
    settings = {}
    for where, _ in values:
        for name, setting in re.findall(r"(\w+)=(\S+)", where):
            try:
                settings.setdefault(name, set()).add(float(setting))
            except ValueError:
                raise TableError(f"{where!r}: {setting!r} is not a number") from None
    return "; ".join(f"{name} " + ", ".join(f"{setting:g}" for setting in sorted(found))
                     for name, found in sorted(settings.items()))


def limit_of(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def statuses_of(path):
    """Status of each row in the run's own table, by the row's description."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] in ("Row", "---"):
            continue
        status = cells[7]
        for word in ("met", "missed"):
            if status.startswith(word):
                status = word + (" (stretch)" if "stretch" in status else "")
        found[cells[0]] = status
    if not found:
        raise TableError(f"{path}: no rows")
    return found


def source_and_status(row, statuses):
    """Where a row's figure comes from, and its status in the run."""
    figure = row["figure"]
    return (SOURCES.get(figure, SOURCES.get(figure.split(".")[0], CIRCUIT)),
            statuses.get(row.get("about", row["name"]), "not in the run"))


def table(rows, values, statuses):
    header = ["Row", "Limit", "Min", "Typ", "Max", "Unit", "Corners", "Statistic", "Source", "Status"]
    lines = []
    for row in rows:
        name = row["name"]
        found = values.get(name, [])
        if found:
            least, typical, greatest, statistic = summary(found)
        else:
            least = typical = greatest = None
            statistic = ""
        about = row.get("about", name)
        lines.append([f"``{name}``: {about}" + (" (project row)" if row["project"] else ""), limit_of(row),
                      number(least), number(typical), number(greatest), row.get("unit", ""),
                      ", ".join(row.get("corners", list(CORNERS))), statistic, *source_and_status(row, statuses)])
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}".rstrip() for cell in line[1:]]
    return out


def corner_cell(values, corner):
    """The value at one corner, or its least and greatest where the corner has several."""
    found = [value for where, value in values if corner_of(where) == corner]
    if not found:
        return ""
    if len(found) == 1:
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))}"


def readme_table(rows, values, statuses):
    """Markdown table of the README: each row's value at each corner."""
    out = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source | Status |",
           "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        found = values.get(row["name"], [])
        about = row.get("about", row["name"])
        cells = [f"{about} (`{row['figure']}`{', project row' if row['project'] else ''})", limit_of(row),
                 row.get("unit", "")]
        cells += [corner_cell(found, corner) for corner in CORNERS]
        cells += source_and_status(row, statuses)
        out.append("| " + " | ".join(cells) + " |")
    return out


def open_items(pending):
    items = []
    for line in pathlib.Path(pending).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition("  ")
        if not reason.strip():
            raise TableError(f"{pending}: no reason in {line!r}")
        items.append(f"- ``{key.strip()}``: {reason.strip()}")
    return items or ["Nothing is open."]


def replace(text, begin, end, body):
    pattern = re.compile(rf"(?ms)^({re.escape(begin)}[^\n]*\n)(.*?)(^{re.escape(end)}\n)")
    if not pattern.search(text):
        raise TableError(f"the datasheet has no place marked {begin!r}")
    return pattern.sub(lambda match: match[1] + "\n" + "\n".join(body) + "\n\n" + match[3], text, count=1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", help="a sign-off run folder, such as build/signoff/ample")
    parser.add_argument("--run", required=True, help="name of the run, printed under the table")
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.rst"))
    parser.add_argument("--readme", help="also write the table of results in this README")
    args = parser.parse_args()
    folder = pathlib.Path(args.run_folder)
    try:
        rows = rows_of(ROOT / "signoff/ample.limits.toml", ROOT / "signoff/ample.toml")
        values = read_values(folder / "spec/values.csv")
        try:
            report = json.loads((folder / "report.json").read_text())
        except (OSError, ValueError) as error:
            raise TableError(f"{folder / 'report.json'}: {error}") from None
        statuses = statuses_of(folder / "spec/table.md")
        run_line = f"Run: {args.run}, verdict SIGNOFF {report.get('verdict', 'unknown')}."
        body = table(rows, values, statuses) + ["", run_line]
        path = pathlib.Path(args.datasheet)
        text = replace(path.read_text(), BEGIN, END, body)
        text = replace(text, OPEN_BEGIN, OPEN_END, open_items(ROOT / "signoff/pending"))
        path.write_text(text)
        if args.readme:
            readme = pathlib.Path(args.readme)
            lines = readme_table(rows, values, statuses) + ["", run_line]
            readme.write_text(replace(readme.read_text(), README_BEGIN, README_END, lines))
            print(f"wrote {readme}")
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
    print(f"wrote {args.datasheet}")


if __name__ == "__main__":
    main()
