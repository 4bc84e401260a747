# ------------------------------------------------------------------------
# report.py  Text reports of characterisation and checks
# ------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path


def columns(header: list[str], rows: list[list[str]]) -> list[str]:
    """Rows aligned under the header, two spaces apart."""
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in [header] + rows]


def write_document(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def literal(text: str) -> str:
    """Text for a reStructuredText table cell, quoted where markup characters would act."""
    return f"``{text}``" if any(mark in text for mark in "*|!_`#") else text


def list_table(header: list[str], rows: list[list[str]], widths: str = "") -> list[str]:
    """A reStructuredText list-table of cells written as given, and the blank line after it."""
    lines = [".. list-table::", "   :header-rows: 1"] + ([f"   :widths: {widths}"] if widths else []) + [""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {text}" for text in row[1:]]
    return lines + [""]


def where(miss) -> str:
    """Table and point of a miss: transition and load of a delay table, the related and constrained pin
    transitions of a constraint table."""
    point = miss.point
    if miss.table.endswith("_constraint"):
        at = f"{point.transition:g} ns" + ("" if point.load is None else f" by {point.load:g} ns")
    else:
        at = f"{point.transition:g} ns, {point.load:g} pF"
    return f"{miss.table} at {at} ({miss.axis})"


def shape(rows: int, columns: int) -> str:
    return f"{rows}x{columns}" if columns else f"{rows}"


def _arc_lines(reports) -> list[str]:
    header = ["cell", "arc", "grid", "worst (ps)", "bound (ps)", "of bound", "where"]
    rows = []
    for row in reports:
        if row.worst is None:
            rows.append([row.cell, row.arc, shape(*row.shape), "-", "-", "-", ""])
            continue
        worst = row.worst
        rows.append([row.cell, row.arc, shape(*row.shape), f"{worst.error * 1e3:+.3f}", f"{worst.bound * 1e3:.3f}",
                     f"{worst.ratio:.2f}", where(worst)])
    return columns(header, rows)


def _energy_lines(reports) -> list[str]:
    header = ["cell", "arc", "worst (fJ)", "worst (%)", "where"]
    rows = []
    for row in reports:
        if row.energy is None:
            continue
        error, pct, point = row.energy
        rows.append([row.cell, row.arc, f"{error * 1e3:+.3f}", f"{pct:+.2f}",
                     f"at {point.transition:g} ns, {point.load:g} pF"])
    return columns(header, rows)


def _first_lines(reports) -> list[str]:
    rows = [[row.cell, row.arc, f"{row.first.error * 1e3:+.3f}", f"{row.first.ratio:.2f}", where(row.first)]
            for row in reports if row.first is not None]
    return columns(["cell", "arc", "worst (ps)", "of bound", "where"], rows)


def _attempt_lines(attempts) -> list[str]:
    rows = []
    for cell, label, tried in attempts:
        for attempt in tried:
            worst = attempt.worst
            rows.append([cell, label, str(attempt.number), shape(*attempt.shape),
                         "-" if worst is None else f"{worst.error * 1e3:+.3f}",
                         "-" if worst is None else f"{worst.ratio:.2f}", "" if worst is None else where(worst)])
    return columns(["cell", "table", "attempt", "grid", "worst (ps)", "of bound", "where"], rows)


def lib_report(outcome, corner: str) -> str:
    lines = [f"fanload lib, corner {corner}", "",
             "Unseen points before refinement (kit indices and any max_capacitance column)"]
    lines += _first_lines(outcome.reports)
    lines += ["", "Unseen points of the written tables (every one- and two-axis midpoint)"]
    lines += _arc_lines(outcome.reports)
    lines += ["", "Internal energy at the same midpoints (reported, not gated)"]
    lines += _energy_lines(outcome.reports)
    if outcome.attempts:
        lines += ["", "Constraint tables by attempt (0 on the kit's indices, then one per refinement)"]
        lines += _attempt_lines(outcome.attempts)
    if outcome.constraints:
        lines += ["", "Constraints by bisection (least passing offset, and the width of the last bracket)"]
        lines += _constraint_lines(outcome.constraints)
        counts = outcome.searches
        lines += [f"{counts['full']} bisections over the whole bracket and {counts['narrow']} inside a predicted "
                  f"bracket; {counts['again']} values fell outside their predicted bracket and are among the first"]
    lines += ["", "Findings"] + ([f"  {item}" for item in outcome.findings] or ["  none"])
    lines += ["", "Left out of the library"] + ([f"  {item}" for item in outcome.left_out] or ["  none"])
    return "\n".join(lines) + "\n"


def _constraint_lines(found) -> list[str]:
    header = ["cell", "constraint", "edge", "related (ns)", "constrained (ns)", "value (ps)", "bracket (ps)"]
    rows = []
    for cell, item in found:
        search = item.search
        rows.append([cell, search.arc.timing_type, search.edge, f"{search.related:g}",
                     "-" if search.constrained is None else f"{search.constrained:g}",
                     f"{item.value * 1e12:.2f}", f"{item.resolution * 1e12:.3f}"])
    return columns(header, rows)


def verify_report(reports, corner: str) -> str:
    missed = [row for row in reports if not row.ok]
    lines = [f"fanload verify, corner {corner}", ""] + _arc_lines(reports)
    lines += ["", f"tables within the bound: {len(reports) - len(missed)} of {len(reports)}"]
    return "\n".join(lines)
