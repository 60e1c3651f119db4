import csv
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .libreader import header_run  # noqa: E402

HEADER = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the reference table gives six significant digits, so the median read back may differ from signoff's in the fourth decimal
KIT_MEDIAN_AGREEMENT = 0.01


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float

    @property
    def error(self):
        """Signed error of our table against the kit's, in percent of the kit's magnitude."""
        return (self.own_ps - self.kit_ps) / abs(self.kit_ps) * 100

    def rank(self):
        # equal |error| falls back on the sign and the entry's name, so the row order never decides
        return (abs(self.error), self.error, self.cell, self.arc, self.timing_type, self.table, self.index)


@dataclass
class TableSummary:
    cell: str
    table: str
    count: int
    median: float
    worst: Entry


@dataclass
class Summary:
    count: int
    median: float
    tables: dict
    cells: dict = field(default_factory=dict)
    worst_cell: str = ""
    kinds: dict = field(default_factory=dict)
    signed: float = 0.0


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {what} is {text!r}, not a finite number")
    return value


def _entry(fields, where):
    cell, arc, timing_type, table, index, own, kit = (text.strip() for text in fields)
    for name, text in (("cell", cell), ("arc", arc), ("timing_type", timing_type)):
        if not text:
            raise ReportError(f"{where}: empty {name}")
    if table not in KINDS:
        raise ReportError(f"{where}: table {table!r} is none of {', '.join(KINDS)}")
    if not index or not all(part.isdigit() for part in index.split()):
        raise ReportError(f"{where}: index {index!r} is not a list of grid positions")
    own_ps = _number(own, "own_ps", where)
    kit_ps = _number(kit, "kit_ps", where)
    # the kit's fast-input fall delays of a strong inverter go below zero, and signoff counts them against their magnitude
    if kit_ps == 0:
        raise ReportError(f"{where}: kit_ps is {kit}, so no relative error can be taken")
    return Entry(cell, arc, timing_type, table, " ".join(index.split()), own_ps, kit_ps)


def read_reference(path):
    """Every entry of one reference.CORNER.csv from signoff, in file order."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    entries = []
    with path.open(newline="", encoding="utf-8") as stream:
        reader = csv.reader(stream)
        try:
            header = next(reader, None)
            if header is None or tuple(text.strip() for text in header) != HEADER:
                raise ReportError(f"{path}:1: header is {','.join(header or [])!r}, expected {','.join(HEADER)!r}")
            for fields in reader:
                where = f"{path}:{reader.line_num}"
                if len(fields) != len(HEADER):
                    raise ReportError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
                entries.append(_entry(fields, where))
        except (csv.Error, UnicodeDecodeError) as error:
            raise ReportError(f"{path}:{max(reader.line_num, 1)}: {error}") from None
    if not entries:
        raise ReportError(f"{path}:1: header only, no entries")
    return entries


def summarise(entries):
    """Median |error| overall, per cell and per cell and table kind; the cell with the largest median is the worst."""
    if not entries:
        raise ReportError("no entries to summarise")
    groups = {}
    by_cell = {}
    for entry in entries:
        groups.setdefault((entry.cell, entry.table), []).append(entry)
        by_cell.setdefault(entry.cell, []).append(abs(entry.error))

    tables = {}
    for (cell, table), members in sorted(groups.items(), key=lambda item: (item[0][0], KINDS.index(item[0][1]))):
        errors = [abs(entry.error) for entry in members]
        tables[cell, table] = TableSummary(cell, table, len(members), float(np.median(errors)), max(members, key=Entry.rank))

    cells = {cell: float(np.median(errors)) for cell, errors in sorted(by_cell.items())}
    worst_cell = min(cells, key=lambda cell: (-cells[cell], cell))
    overall = float(np.median([abs(entry.error) for entry in entries]))
    kinds = {kind: float(np.median([abs(entry.error) for entry in entries if entry.table == kind]))
             for kind in KINDS if any(entry.table == kind for entry in entries)}
    signed = float(np.median([entry.error for entry in entries]))
    return Summary(len(entries), overall, tables, cells, worst_cell, kinds, signed)


def write_report(path, summary, corner, run, command):
    rows = [("cell", "table", "count", "median |error| %", "worst error %", "worst arc", "index")]
    for item in summary.tables.values():
        rows.append((item.cell, item.table, str(item.count), f"{item.median:.2f}", f"{item.worst.error:+.2f}",
                     item.worst.arc, item.worst.index))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    numeric = {2, 3, 4}

    lines = [f"generated by: {command}",
             f"corner: {corner}",
             f"run: {run}",
             f"median |error| against the kit: {summary.median:.4f} % over {summary.count} entries",
             f"median error, own less kit: {summary.signed:+.2f} %",
             "median |error| by table kind: " + ", ".join(f"{kind} {value:.2f} %" for kind, value in summary.kinds.items()),
             ""]
    for row in rows:
        cells = [text.rjust(width) if column in numeric else text.ljust(width)
                 for column, (text, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    lines += ["", f"worst cell: {summary.worst_cell}, median |error| {summary.cells[summary.worst_cell]:.2f} %"]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _span(errors):
    # a kit delay near zero gives errors of thousands of percent, so the axis ends at the 99th
    # percentile and entries beyond it are drawn in the edge bins and counted in the panel title
    limit = float(np.percentile(np.abs(errors), 99))
    return max(5.0, math.ceil(limit / 5) * 5)


def error_histogram(path, entries, summary, corner, run, command):
    if not entries:
        raise ReportError(f"corner {corner}: no entries to draw")
    errors = np.array([entry.error for entry in entries])
    median = summary.median
    edge = _span(errors)
    bins = np.linspace(-edge, edge, 61)

    figure, axes = plt.subplots(2, 2, figsize=(10, 6.5), sharex=True)
    for axis, kind in zip(axes.flat, KINDS):
        values = np.array([entry.error for entry in entries if entry.table == kind])
        outside = int(np.sum(np.abs(values) > edge))
        if len(values):
            axis.hist(np.clip(values, -edge, edge), bins=bins, color="tab:blue")
            axis.set_title(f"{kind} ({len(values)} entries, median |error| {summary.kinds[kind]:.2f} %"
                           + (f", {outside} beyond ±{edge:g} %)" if outside else ")"), fontsize=9)
        else:
            axis.text(0.5, 0.5, "no entries", ha="center", va="center", transform=axis.transAxes)
            axis.set_title(kind, fontsize=9)
        axis.axvline(-median, color="black", linestyle="--", linewidth=0.8)
        axis.axvline(median, color="black", linestyle="--", linewidth=0.8, label=f"±median |error|, {median:.2f} %")
        axis.axvline(0, color="grey", linewidth=0.5)
    for axis in axes[1]:
        axis.set_xlabel("own minus kit, % of the kit's magnitude")
    for axis in axes[:, 0]:
        axis.set_ylabel("table entries")
    axes[0, 1].legend(fontsize=8)
    figure.suptitle(f"ibdel against the kit's tables, corner {corner}, run {run}: {len(entries)} entries", fontsize=10)
    figure.text(0.01, 0.01, f"generated by: {command}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 0.96))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def report_corner(csv_path, corner, run, command, report_path, figure_path):
    entries = read_reference(csv_path)
    summary = summarise(entries)
    write_report(report_path, summary, corner, run, command)
    error_histogram(figure_path, entries, summary, corner, run, command)
    return summary


# the reports of a configuration

def library_run(path):
    """The run named in a written library's header comment."""
    if not path.is_file():
        raise ReportError(f"{path}: no such library")
    run = header_run(path.read_text(errors="replace"))
    if run is None:
        raise ReportError(f"{path}: the header names no run")
    return run


def report_configuration(name, build, root):
    """Reports and histograms of every corner of a kit configuration that signoff has compared; the texts to print."""
    config = root / "signoff" / f"{name}.toml"
    if not config.is_file():
        raise ReportError(f"{config}: no such configuration")
    corners = [entry.get("name") for entry in tomllib.loads(config.read_text()).get("corner", [])]
    if not corners:
        raise ReportError(f"{config}: no corners")
    command = f"ibdel kit-report {name}"
    folder = build / "signoff" / name
    verdict = folder / "report.json"
    if not verdict.is_file():
        raise ReportError(f"{verdict}: no such file; run signoff on {config.name} first")
    figures = json.loads(verdict.read_text()).get("figures", {})
    texts = []
    for corner in corners:
        table = folder / "models" / f"reference.{corner}.csv"
        run = library_run(build / "lib" / f"ibdel_kit__{corner}.lib")
        summary = report_corner(table, corner, run, command, build / "reports" / f"kit__{corner}.txt",
                                          build / "figures" / f"kit_errors__{corner}.png")
        texts += [(build / "reports" / f"kit__{corner}.txt").read_text().rstrip("\n"),
                  f"figure: {build / 'figures' / f'kit_errors__{corner}.png'}"]

        # the table read back must give signoff's own median, else a row was misread
        figure = f"kit_median_error_{corner}_plain_pct"
        if figure not in figures:
            raise ReportError(f"{verdict}: no figure {figure}")
        if not abs(summary.median - figures[figure]) <= KIT_MEDIAN_AGREEMENT:
            raise ReportError(f"{table}: median |error| {summary.median:.4f} % read back against signoff's {figures[figure]:.4f} %")
    return texts
