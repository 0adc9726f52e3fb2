import argparse
import json
import sys
import time
import tomllib
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]
SIGNOFF = Path("build") / "signoff"
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")
PROGRESS_SECONDS = 60


class SummaryError(Exception):
    pass


# PROGRESS

def progress(folder):
    """How far the signoff run writing `folder` has gone, in one line."""
    try:
        runs = [path for path in folder.glob("spec/*/*") if path.is_dir()]
        faults = [path for path in folder.glob("faults/*") if path.is_dir()]
        latest = max(runs, key=lambda path: path.stat().st_mtime) if runs else None
    except FileNotFoundError:
        # signoff empties its folder as it starts, which may remove a path between two reads
        return "starting"
    if latest is None:
        return "checking the views, no bench run started yet"
    line = f"spec: {len(runs)} bench runs started, the latest {latest.parent.name} at {latest.name}"
    if faults:
        line += f"; faults: {len(faults)} started"
    return line


def watch(folder, label, every=PROGRESS_SECONDS):
    """A progress line every `every` seconds, until stopped."""
    start = time.monotonic()
    while True:
        time.sleep(every)
        minutes = (time.monotonic() - start) / 60
        print(f"[{label}, {minutes:.0f} min] {progress(folder)}", flush=True)


# SUMMARY

def rows(path):
    """The rows of signoff's specification table at `path`, each as a dict of COLUMNS."""
    if not path.is_file():
        raise SummaryError(f"{path}: no such table, so no signoff run has finished for it")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SummaryError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise SummaryError(f"{path}: no column {', '.join(missing)} in the header")
    found = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise SummaryError(f"{path} line {number}: {len(cells)} cells where the header has {len(header)}")
        found.append({column: cells[header.index(column)] for column in COLUMNS})
    return found


def row_names(configuration, project=PROJECT):
    """Each specification row's name by its `about` text, from a signoff configuration and its
    includes, which are named from the project's root."""
    if not configuration.is_file():
        raise SummaryError(f"{configuration}: no such configuration")
    try:
        with open(configuration, "rb") as file:
            data = tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise SummaryError(f"{configuration}: not TOML ({error})") from None
    names = {}
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        names |= row_names(project / include, project)
    for spec in data.get("spec", []):
        names[spec.get("about", spec["name"])] = spec["name"]
    return names


def summary(kit, signoff=SIGNOFF, project=PROJECT):
    """The lines that give a kit's verdict and its specification table from its last signoff run."""
    name = f"comparator-{kit}"
    folder = signoff / name
    report = folder / "report.json"
    if not report.is_file():
        raise SummaryError(f"{report}: no such report, so no signoff run has finished for {kit}")
    try:
        found = json.loads(report.read_text())
        verdict = found["verdict"]
        checks = {check: result["status"] for check, result in found["checks"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise SummaryError(f"{report}: not a signoff report ({type(error).__name__}: {error})") from None

    table = folder / "spec" / "table.md"
    names = row_names(project / "signoff" / f"{name}.toml", project)
    by_status = {}
    for check, status in checks.items():
        by_status.setdefault(status, []).append(check)
    statuses = "; ".join(f"{status}: {', '.join(listed)}" for status, listed in by_status.items())
    lines = [f"{kit}: verdict {verdict} ({statuses})"]
    table_rows = [("row", "limit", "worst", "where", "status")]
    for row in rows(table):
        if row["Row"] not in names:
            raise SummaryError(f"{table}: the row '{row['Row']}' is in no [[spec]] of signoff/{name}.toml")
        worst = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "-"
        limit = f"{row['Limit']} {row['Unit']}".strip() if row["Limit"] != "no limit" else "no limit"
        table_rows.append((names[row["Row"]], limit, worst, row["Where"] or "-", row["Status"]))
    widths = [max(len(row[column]) for row in table_rows) for column in range(4)]
    for row in table_rows:
        lines.append("  " + "  ".join(cell.ljust(width) for cell, width in zip(row, widths)) + "  " + row[4])
    lines.append(f"  from {report} and {table}. Each bench's figures at each corner are in "
                 f"{folder / 'spec' / 'values.csv'}, and its logs in {folder / 'spec'}/BENCH/CORNER.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shuttra.console")
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("progress", help="a progress line each minute while signoff runs a kit")
    watching.add_argument("--kit", required=True)
    summing = commands.add_parser("summary", help="each kit's verdict and specification table")
    summing.add_argument("kits", nargs="+")
    args = parser.parse_args(argv)

    if args.command == "progress":
        watch(SIGNOFF / f"comparator-{args.kit}", f"signoff {args.kit}")
        return 0
    failed = 0
    for kit in args.kits:
        try:
            print("\n".join(summary(kit)))
        except SummaryError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = 1
    return failed


if __name__ == "__main__":
    sys.exit(main())
