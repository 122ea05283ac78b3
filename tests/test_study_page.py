import re
from pathlib import Path

import pytest

from hvst import report, segments

REPO = Path(__file__).resolve().parents[1]
PAGE = REPO / "doc/study.rst"
RINGS = ("C", "G", "GM")
TYPICAL = "typ_3p30V_25C"
SLOW = "slow_3p00V_125C"
# the time from each hvst_gm9_1's IN to its last input, in spacings, summed over both cells
FIGHT_SPACINGS = 8 + 14


def flat(text):
    return " ".join(text.split())


def commit(path):
    lines = Path(path).read_text().splitlines()[:4]
    found = [line.split()[2] for line in lines if line.startswith("# commit: ")]
    if len(found) != 1 or not re.fullmatch(r"[0-9a-f]{40}", found[0]):
        raise ValueError(f"{path}: the first lines name no commit")
    return found[0]


def ring_table(path):
    table = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or line.startswith("figure,"):
            continue
        words = line.split(",")
        if len(words) < 5:
            raise ValueError(f"{path}: garbled row {line!r}")
        if words[0] in ("cells", "transistors", "area", "period", "energy", "rise_peak", "rise_charge",
                        "fall_peak", "fall_charge", "coupling"):
            table[words[0]] = dict(zip(RINGS, (float(word) for word in words[2:5])))
    return table


def orders_fight(path):
    fight = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(",")
        if words[0] == "hvst_gm9_1" and words[2] == "together":
            fight[words[1]] = float(words[5])
    if set(fight) != {"rise", "fall"}:
        raise ValueError(f"{path}: no fight current of hvst_gm9_1 on both edges")
    return fight


def context_table(path):
    table = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(",")
        if not line.startswith("#") and len(words) >= 4 and words[0] != "figure":
            table[words[0]] = words[2:4]
    return table


def figure(rows, ring, corner, order, spacing, edge, name):
    row = rows.get((ring, corner, order, f"{spacing:g}", edge))
    if row is None:
        raise ValueError(f"no row of segment {ring} {order} at {spacing:g} ns, {corner}, {edge}")
    return row[name]


def quoted(reports=REPO / "reports"):
    """Every ratio and derived figure that the study page quotes, as the page must print it."""
    ring = ring_table(reports / "ring_table.csv")
    rows = segments.read_table(reports / "segments.csv")
    fight = orders_fight(reports / "orders.csv")
    context = context_table(reports / "context.csv")
    period, energy = ring["period"], ring["energy"]
    charge = {r: (ring["rise_charge"][r] + ring["fall_charge"][r]) / 2 for r in RINGS}
    peak = {r: max(ring["rise_peak"][r], ring["fall_peak"][r]) for r in RINGS}

    def edge(ring_name, corner, order, spacing, name):
        return [figure(rows, ring_name, corner, order, spacing, e, name) for e in ("rise", "fall")]

    def per_edge(ring_name, order, spacing, corner=TYPICAL):
        return segments.per_edge(rows, ring_name, corner, order, spacing)

    lines = [
        f"(a ratio of {period['C'] / period['GM']:.3f})",
        f"{period['G'] / period['GM']:.2f} times shorter than the G ring's",
        f"A GM segment has {56 / 84:.2f} times the transistors of a C segment and {56 / 132:.2f} times those",
        f"and {energy['GM'] / energy['C']:.2f} times C's and {energy['GM'] / energy['G']:.2f} times G's energy "
        f"per cycle",
        f"and {(1 - energy['C'] / energy['G']) * 100:.0f}% less energy per cycle, at a period "
        f"{(1 - period['C'] / period['G']) * 100:.0f}% shorter",
        f"In rings G and GM the two edges are within "
        f"{max(abs(ring['rise_charge'][r] / ring['fall_charge'][r] - 1) for r in ('G', 'GM')) * 100:.1f}% of "
        f"each other",
    ]
    for name, unit, places in (("period", "ns", 2), ("energy", "pJ", 2), ("rise_charge", "pC", 3),
                               ("fall_charge", "pC", 3)):
        text = " - ".join(f"{ring[name][r]:.{places}f}" for r in RINGS)
        lines.append(f"- {unit} - {text}")
    for name in ("rise_peak", "fall_peak"):
        lines.append(f"- uA - {' - '.join(f'{ring[name][r]:.0f}' for r in RINGS)}")

    together = {r: edge(r, TYPICAL, "together", 0.0, "charge_pC") for r in RINGS}
    shares = [together[r][i] / (ring[f"{e}_charge"][r] / 10) for r in RINGS for i, e in enumerate(("rise", "fall"))]
    lines.append(f"{shares[0]:.3f} and {shares[1]:.3f} (C), {shares[2]:.3f} and {shares[3]:.3f} (G), "
                 f"{shares[4]:.3f} and {shares[5]:.3f} (GM)")
    lines.append(f"in charge per edge within {min(shares):.2f} to {max(shares):.2f} of the ring's per segment")
    fights = []
    for spacing in segments.SPACINGS:
        first = edge("GM", TYPICAL, "in_first", spacing, "charge_pC")
        last = edge("GM", TYPICAL, "in_last", spacing, "charge_pC")
        fights += [(first[i] - last[i]) / (fight[e] * 1e-6 * FIGHT_SPACINGS * spacing * 1e-9 * 1e12)
                   for i, e in enumerate(("rise", "fall"))]
    lines.append(f"{fights[0]:.3f} and {fights[1]:.3f} at 0.2 ns, {fights[2]:.3f} and {fights[3]:.3f} at 1 ns")

    for r in RINGS:
        delays = edge(r, TYPICAL, "together", 0.0, "delay_ns")
        lines.append(f"* - {r} - {period[r]:.2f} - {charge[r]:.3f} - {peak[r]:.0f} - {delays[0]:.3f} / "
                     f"{delays[1]:.3f} - {per_edge(r, 'together', 0.0):.3f} - "
                     f"{max(edge(r, TYPICAL, 'together', 0.0, 'peak_uA')):.0f}")
        for order, label in (("together", "together"), ("in_first", "IN first"), ("in_last", "IN last")):
            for spacing in ((0.0,) if order == "together" else segments.SPACINGS):
                cells = [edge(r, TYPICAL, order, spacing, name) for name in ("delay_ns", "charge_pC", "peak_uA")]
                lines.append(f"* - {r} - {label} - {spacing:g} - {cells[0][0]:.3f} / {cells[0][1]:.3f} - "
                             f"{cells[1][0]:.3f} / {cells[1][1]:.3f} - {cells[2][0]:.0f} / {cells[2][1]:.0f}")
    mean_delay = {r: sum(edge(r, TYPICAL, "together", 0.0, "delay_ns")) / 2 for r in RINGS}
    lines.append(f"edges of {mean_delay['GM']:.2f} ns against {mean_delay['C']:.2f} ns for C and "
                 f"{mean_delay['G']:.2f} ns for G")
    lines.append(f"({per_edge('GM', 'together', 0.0):.3f} pC against {per_edge('C', 'together', 0.0):.3f} pC for "
                 f"C and {per_edge('G', 'together', 0.0):.3f} pC for G)")
    last_g = sorted(per_edge("G", "in_last", s) for s in segments.SPACINGS)
    last_c = {f"{per_edge('C', 'in_last', s):.3f}" for s in segments.SPACINGS}
    if len(last_c) != 1:
        raise ValueError("C with IN last differs between the spacings, and the page gives one figure")
    lines.append(f"({per_edge('GM', 'in_last', 0.2):.3f} pC at 0.2 ns and {per_edge('GM', 'in_last', 1.0):.3f} pC "
                 f"at 1 ns, against {last_c.pop()} pC for C and {last_g[0]:.3f} to {last_g[1]:.3f} pC for G)")
    lines.append(f"{per_edge('GM', 'in_first', 0.2):.3f} pC per edge at 0.2 ns and "
                 f"{per_edge('GM', 'in_first', 1.0):.3f} pC at 1 ns")
    crossings = [segments.crossover(rows, corner, "GM", other) for corner in (TYPICAL, SLOW) for other in ("C", "G")]
    lines.append(f"a spacing of {crossings[0]:.3f} ns and that of G at {crossings[1]:.3f} ns at ``{TYPICAL}``, "
                 f"and at {crossings[2]:.3f} ns and {crossings[3]:.3f} ns at ``{SLOW}``")
    lines.append(f"the fight current of both cells ({2 * fight['rise']:.0f} uA rising, "
                 f"{2 * fight['fall']:.0f} uA falling)")

    hv_rise, hv_fall = float(context["rise_delay"][0]), float(context["fall_delay"][0])
    table_delay = float(context["liberty_rise_delay"][0]), float(context["liberty_fall_delay"][0])
    lines.append(f"- {hv_rise / table_delay[0]:.3f} and {hv_fall / table_delay[1]:.3f}")
    lines.append(f"- {float(context['rise_charge'][0]) / float(context['estimated_rise_charge'][0]):.3f}")
    return [flat(line) for line in lines]


def runs(reports=REPO / "reports"):
    """The sentences that name the run of each report, as the page must give them."""
    ring, rows, context = (commit(reports / name) for name in ("ring_table.csv", "segments.csv", "context.csv"))
    return [
        f"The run ``make study`` at commit ``{ring}`` gave ``reports/ring_table.csv``",
        f"The run ``make segments`` at commit ``{rows}`` gave",
        f"The run ``make context`` at commit ``{context}`` gave",
        f"against ``reports/ring_table.csv`` of ``make study`` at commit ``{ring[:7]}``, in ``make segments`` at "
        f"commit ``{rows[:7]}``",
        f"made by ``make study`` at commit ``{ring[:7]}``",
        f"those of ``make segments`` at commit ``{rows[:7]}``",
    ]


@pytest.fixture(scope="module")
def page():
    return flat(PAGE.read_text())


@pytest.mark.parametrize("text", quoted())
def test_page_quotes_the_reports(page, text):
    assert text in page


@pytest.mark.parametrize("text", runs())
def test_page_names_the_runs_of_the_reports(page, text):
    assert text in page


def test_no_page_holds_an_unfilled_field():
    for path in sorted((REPO / "doc").glob("*.rst")):
        found = re.findall(r"\{[A-Z_]+(?:\[[^\]]*\])?\}", path.read_text())
        assert not found, f"{path.name}: {', '.join(found)}"


def test_report_without_a_commit_fails(tmp_path):
    path = tmp_path / "ring_table.csv"
    path.write_text("# generated by python -m hvst.ring_study; do not edit\n# command: make study\n")
    with pytest.raises(ValueError, match="name no commit"):
        commit(path)
    path.write_text("# commit: 00d4609 with uncommitted changes\n")
    with pytest.raises(ValueError, match="name no commit"):
        commit(path)


def test_garbled_ring_row_fails(tmp_path):
    path = tmp_path / "ring_table.csv"
    path.write_text("figure,unit,C,G,GM\nperiod,ns,28.46\n")
    with pytest.raises(ValueError, match="garbled row"):
        ring_table(path)


def test_orders_without_the_fight_current_fail(tmp_path):
    path = tmp_path / "orders.csv"
    path.write_text("cell,direction,order,charge_pC,peak_uA,fight_uA\nhvst_gm9_1,rise,together,0.016,221.4,116\n")
    with pytest.raises(ValueError, match="no fight current"):
        orders_fight(path)


def test_a_figure_off_by_its_last_digit_is_caught():
    text = flat(PAGE.read_text()).replace("- 4.374 -", "- 4.375 -")
    assert not all(line in text for line in quoted())
