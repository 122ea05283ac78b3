import re
from pathlib import Path

import pytest

from hvst import report, segments

REPO = Path(__file__).resolve().parents[1]
PAGE = REPO / "doc/study.rst"
RINGS = ("C", "G", "GM")
TYPICAL = "typ_3p30V_25C"
SLOW = "slow_3p00V_125C"
# the time from each hvst_gm9_1's IN to its last input, in spacings
CELL_SPACINGS = (8, 14)
FIGHT_SPACINGS = sum(CELL_SPACINGS)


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


def spread(values, places=3):
    """One figure where the values agree to the places printed, else the range from the least to the most."""
    printed = sorted({f"{value:.{places}f}" for value in values}, key=float)
    return printed[0] if len(printed) == 1 else f"{printed[0]} to {printed[-1]}"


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

    longer = (period["GM"] / period["C"] - 1) * 100
    shorter = (1 - period["GM"] / period["G"]) * 100
    lines = [
        f"(a ratio of {period['C'] / period['GM']:.3f})",
        f"The GM ring's period is {longer:.2f}% longer than the C ring's",
        f"at a period {longer:.2f}% longer than C's and {shorter:.0f}% shorter than G's",
        f"GM runs at a period {longer:.2f}% longer than C's ({period['GM']:.2f} ns against {period['C']:.2f} ns) "
        f"and {shorter:.0f}% shorter than G's ({period['G']:.2f} ns)",
        f"(a ring period {longer:.2f}% longer)",
        f"ring C ({ring['rise_charge']['C']:.2f} and {ring['fall_charge']['C']:.2f} pC)",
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
    for name, unit, places in (("rise_peak", "uA", 0), ("fall_peak", "uA", 0), ("area", "um2", 2),
                               ("coupling", "fF", 3)):
        lines.append(f"- {unit} - {' - '.join(f'{ring[name][r]:.{places}f}' for r in RINGS)}")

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
    last = {r: spread(per_edge(r, "in_last", s) for s in segments.SPACINGS) for r in ("C", "G")}
    lines.append(f"({per_edge('GM', 'in_last', 0.2):.3f} pC at 0.2 ns and {per_edge('GM', 'in_last', 1.0):.3f} pC "
                 f"at 1 ns, against {last['C']} pC for C and {last['G']} pC for G)")
    lines.append(f"{per_edge('GM', 'in_first', 0.2):.3f} pC per edge at 0.2 ns and "
                 f"{per_edge('GM', 'in_first', 1.0):.3f} pC at 1 ns")
    crossings = [segments.crossover(rows, corner, "GM", other) for corner in (TYPICAL, SLOW) for other in ("C", "G")]
    lines.append(f"a spacing of {crossings[0]:.3f} ns and that of G at {crossings[1]:.3f} ns at ``{TYPICAL}``, "
                 f"and at {crossings[2]:.3f} ns and {crossings[3]:.3f} ns at ``{SLOW}``")
    lines.append(f"At {crossings[0]:.3f} ns, IN leads the last input of its cell by "
                 f"{CELL_SPACINGS[0] * crossings[0]:.2f} ns in the first ``hvst_gm9_1`` and by "
                 f"{CELL_SPACINGS[1] * crossings[0]:.2f} ns in the second")
    first = {r: spread((per_edge(r, "in_first", s) for s in segments.SPACINGS), places=2) for r in ("C", "G")}
    lines.append(f"while C stays at {first['C']} pC and G at {first['G']} pC")
    lines.append(f"at a spacing of more than {crossings[0]:.3f} ns at ``{TYPICAL}`` it draws more charge than C, "
                 f"and past {crossings[1]:.3f} ns the most of the three")
    falling = {r: figure(rows, r, TYPICAL, "together", 0.0, "fall", "peak_uA") for r in RINGS}
    lines.append(f"({falling['C']:.0f} uA in C, {falling['G']:.0f} uA in G and {falling['GM']:.0f} uA in GM, "
                 f"all falling)")
    spread_peaks = {r: [figure(rows, r, TYPICAL, order, s, e, "peak_uA") for order in ("in_first", "in_last")
                        for s in segments.SPACINGS for e in ("rise", "fall")] for r in RINGS}
    others = spread_peaks["C"] + spread_peaks["G"]
    every_peak = others + spread_peaks["GM"]
    lines.append(f"With spread inputs the three segments peak between {min(every_peak):.0f} and "
                 f"{max(every_peak):.0f} uA")
    lines.append(f"GM peaks between {min(spread_peaks['GM']):.0f} and {max(spread_peaks['GM']):.0f} uA and C and G "
                 f"between {min(others):.0f} and {max(others):.0f} uA")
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
    ring = ring_table(REPO / "reports/ring_table.csv")
    printed = f"{(ring['rise_charge']['GM'] + ring['fall_charge']['GM']) / 2:.3f}"
    wrong = f"{float(printed) + 0.001:.3f}"
    page = flat(PAGE.read_text())
    assert f"- {printed} -" in page
    assert not all(line in page.replace(f"- {printed} -", f"- {wrong} -") for line in quoted())


def test_spread_gives_one_figure_or_a_range():
    assert spread([0.6751, 0.6749]) == "0.675"
    assert spread([0.688, 0.686, 0.6871]) == "0.686 to 0.688"
    assert spread([0.7485, 0.7499], places=2) == "0.75"
