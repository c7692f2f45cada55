import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class MarginError(ValueError):
    pass


@dataclass
class Row:
    value: float | None          # None where the row was not measured
    unit: str
    low: float | None
    high: float | None
    where: str                   # corner and settings of the worst value, or why there is none

    @property
    def margin(self):
        if self.value is None:
            return None
        sides = []
        if self.low is not None:
            sides.append(self.value - self.low)
        if self.high is not None:
            sides.append(self.high - self.value)
        return min(sides)


NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^({NUMBER})\s*(.*?)\s*\(([^)]*)\) at (.+)$")
SIM_ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


def parse_limits(text):
    low = high = None
    for part in text.split(","):
        part = part.strip()
        if part.startswith("at least "):
            low = float(part[len("at least "):])
        elif part.startswith("at most "):
            high = float(part[len("at most "):])
        else:
            raise MarginError(f"unreadable limit '{part}'")
    if low is None and high is None:
        raise MarginError("a row without a limit")
    return low, high


def parse_figure(text):
    """A row's text as signoff prints it: '5.697 MHz (at least 3.5, at most 7) at tt; ...'."""
    match = FIGURE.match(text.split(";")[0].strip())
    if not match:
        raise MarginError(f"unreadable row figure '{text}'")
    value, unit, limits, where = match.groups()
    low, high = parse_limits(limits)
    value = float(value)
    if not math.isfinite(value):
        raise MarginError(f"row figure '{text}' is not finite")
    return Row(value, unit, low, high, where.strip())


def worse(first, second):
    """The row with the smaller margin, an unmeasured one first."""
    if first.value is None:
        return first
    if second.value is None:
        return second
    return first if first.margin <= second.margin else second


def row_corners(*configs):
    """Corners of each [[spec]] row that names its own, from signoff configuration files."""
    corners = {}
    for config in configs:
        try:
            rows = tomllib.loads(Path(config).read_text()).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise MarginError(f"{config}: {error}") from error
        for row in rows:
            if "corners" in row:
                corners[row["name"]] = list(row["corners"])
    return corners


def line_corner(text):
    """Corner that a row line names first ('... (at most 10) at ss wire=2.0; ...' gives 'ss')."""
    figure = FIGURE.match(text.split(";")[0].strip())
    if figure:
        return figure.group(4).split()[0]
    match = re.search(r"(?:^|[:;,] )at (\w+)", text)
    if not match:
        raise MarginError(f"no corner in row text '{text}'")
    return match.group(1)


def read_sim_log(*paths, corners=None):
    """Rows of one or more `signoff sim` logs, the worst line of each row kept.

    A sim run at one corner judges every row of its benches there, so with corners (row_corners()) a line
    from a corner outside the row's own is left out.
    """
    if not paths:
        raise MarginError("no sim log given")
    rows = {}
    lines = [line for path in paths for line in Path(path).read_text().splitlines()]
    for line in lines:
        if not line.startswith("row "):
            continue
        match = SIM_ROW.match(line)
        if not match:
            raise MarginError(f"unreadable row line '{line}'")
        name, verdict, text = match.groups()
        if corners and name in corners and line_corner(text) not in corners[name]:
            continue
        if verdict.startswith("not measured"):
            row = Row(None, "", None, None, text.strip())
        else:
            row = parse_figure(text)
        rows[name] = worse(rows[name], row) if name in rows else row
    if not rows:
        raise MarginError(f"{', '.join(str(path) for path in paths)} hold no row line")
    return rows


def read_report(path):
    """Rows of the [[spec]] check of a whole `signoff run`."""
    report = json.loads(Path(path).read_text())
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError) as error:
        raise MarginError(f"{path} has no spec check") from error
    rows = {}
    for item in items:
        text = item.get("text", "")
        # A row that was not built or not measured has a reason in place of its figure.
        if FIGURE.match(text.split(";")[0].strip()) or item.get("status") == "pass":
            rows[item["name"]] = parse_figure(text)
        else:
            rows[item["name"]] = Row(None, "", None, None, text or item.get("status", "no status"))
    if not rows:
        raise MarginError(f"{path} lists no row")
    return rows


def shown(number):
    return "" if number is None else f"{number:.4g}"


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return ", ".join(parts)


def margin_table(single, double):
    """RST list-table of every row of either run: figure, limit and margin at wire 1 and 2."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Wire 1", "     - Wire 2", "     - Margin 1", "     - Margin 2",
             "     - Moved"]
    for name in sorted(set(single) | set(double)):
        first, second = single.get(name), double.get(name)
        known = first if first is not None and first.value is not None else second
        limit = limit_text(known) if known is not None and known.value is not None else ""
        margins = [row.margin if row is not None else None for row in (first, second)]
        moved = margins[1] - margins[0] if None not in margins else None

        def figure(row):
            if row is None:
                return "not run"
            if row.value is None:
                return "not measured"
            return f"{row.value:g} {row.unit} at {row.where}".replace("  ", " ")

        lines += [f"   * - {name}", f"     - {limit}", f"     - {figure(first)}", f"     - {figure(second)}",
                  f"     - {shown(margins[0])}", f"     - {shown(margins[1])}", f"     - {shown(moved)}"]
    return "\n".join(lines) + "\n"
