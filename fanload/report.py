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


def _arc_lines(reports) -> list[str]:
    lines = [f"{'cell':<40} {'arc':<16} {'grid':>6} {'worst (ps)':>11} {'bound (ps)':>11} {'of bound':>9}  where"]
    for row in reports:
        shape = f"{row.shape[0]}x{row.shape[1]}"
        if row.worst is None:
            lines.append(f"{row.cell:<40} {row.arc:<16} {shape:>6} {'-':>11} {'-':>11} {'-':>9}")
            continue
        worst = row.worst
        where = f"{worst.table} at {worst.point.transition:g} ns, {worst.point.load:g} pF ({worst.axis})"
        lines.append(f"{row.cell:<40} {row.arc:<16} {shape:>6} {worst.error * 1e3:>+11.3f} "
                     f"{worst.bound * 1e3:>11.3f} {worst.ratio:>9.2f}  {where}")
    return lines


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
    lines = [f"{'cell':<40} {'arc':<16} {'worst (ps)':>11} {'of bound':>9}  where"]
    for row in reports:
        if row.first is None:
            continue
        first = row.first
        where = f"{first.table} at {first.point.transition:g} ns, {first.point.load:g} pF ({first.axis})"
        lines.append(f"{row.cell:<40} {row.arc:<16} {first.error * 1e3:>+11.3f} {first.ratio:>9.2f}  {where}")
    return lines


def lib_report(outcome, corner: str) -> str:
    lines = [f"fanload lib, corner {corner}", "",
             "Unseen points before refinement (kit indices and any max_capacitance column)"]
    lines += _first_lines(outcome.reports)
    lines += ["", "Unseen points of the written tables (every one- and two-axis midpoint)"]
    lines += _arc_lines(outcome.reports)
    lines += ["", "Internal energy at the same midpoints (reported, not gated)"]
    lines += _energy_lines(outcome.reports)
    if outcome.constraints:
        lines += ["", "Constraints by bisection (least passing offset, and the width of the last bracket)"]
        lines += _constraint_lines(outcome.constraints)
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
