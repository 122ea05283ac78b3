import itertools
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hvst import verilog

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "verilog/hvst.v"
SEED = 1207
SAMPLES = 200


def conjunction(values):
    if "0" in values:
        return "0"
    return "1" if all(v == "1" for v in values) else "x"


def disjunction(values):
    if "1" in values:
        return "1"
    return "0" if all(v == "0" for v in values) else "x"


def inverse(value):
    return {"0": "1", "1": "0"}.get(value, "x")


def muller(vector, state):
    return disjunction([conjunction(vector), conjunction([state, disjunction(vector)])])


def wrong_muller(vector, state):
    return disjunction([disjunction(vector), conjunction([state, disjunction(vector)])])


# cells as the library documents them
MULLER = {"hvst_c2_1": 2, "hvst_c3_1": 3, "hvst_g2_1": 2, "hvst_g3_1": 3, "hvst_gm9_1": 9}
GATES = {
    "hvst_inv_1": (("A",), "Y", lambda v: inverse(v[0])),
    "hvst_buf_1": (("A",), "X", lambda v: v[0] if v[0] in "01" else "x"),
    "hvst_nand2_1": (("A", "B"), "Y", lambda v: inverse(conjunction(v))),
}
TIES = {"hvst_tie_1": {"HI": "1", "LO": "0"}}
PHYSICAL = ("hvst_tap_1", "hvst_fill_1")


def inputs(count):
    return tuple(f"I{i}" for i in range(1, count + 1))


def vectors(count):
    if count <= 3:
        return ["".join(v) for v in itertools.product("01x", repeat=count)]
    rng = random.Random(SEED)
    found = ["0" * count, "1" * count]

    # one input apart from the rest, then the same with x
    for rest, odd in ("01", "10", "0x", "1x", "x0", "x1"):
        found += [rest * i + odd + rest * (count - i - 1) for i in range(count)]

    found += ["".join(rng.choice("01") for _ in range(count)) for _ in range(SAMPLES)]
    found += ["".join(rng.choice("01x") for _ in range(count)) for _ in range(SAMPLES)]
    return found


def muller_steps(count, reference):
    """Every vector from the states 0, 1 and x, each reached by driving all inputs alike."""
    state, steps = "x", []
    for start in "01x":
        for vector in vectors(count):
            for drive in (start * count, vector):
                expected = reference(drive, state)
                steps.append((drive, state, {"Y": expected}))
                state = expected
    return steps


def bench(cell, pins, outputs, steps):
    width = max(len(pins), 1)
    ports = [f".{p}(stimulus[{len(pins) - 1 - i}])" for i, p in enumerate(pins)]
    ports += [f".{o}({o})" for o in outputs]
    lines = ["`timescale 1ns/1ps",
             "module bench;",
             f"    reg [{width - 1}:0] stimulus;",
             f"    wire {', '.join(outputs)};",
             "    integer checks = 0;",
             "    integer errors = 0;",
             "",
             f"    {cell} dut ({', '.join(ports)});",
             "",
             "    task check;",
             "        input [8*96:1] label;",
             "        input got;",
             "        input expected;",
             "        begin",
             "            checks = checks + 1;",
             "            if (got !== expected) begin",
             "                errors = errors + 1;",
             '                $display("mismatch %0s=%b, expected %b", label, got, expected);',
             "            end",
             "        end",
             "    endtask",
             "",
             "    initial begin"]
    for vector, state, expected in steps:
        label = cell
        if state is not None:
            label += f" state={state}"
        if pins:
            label += f" {','.join(pins)}={vector}"
            lines.append(f"        stimulus = {len(pins)}'b{vector};")
        lines.append("        #1;")
        for output, value in expected.items():
            lines.append(f'        check("{label}: {output}", {output}, 1\'b{value});')
    lines += ['        $display("checked %0d, mismatches %0d", checks, errors);',
              "        $finish;",
              "    end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the Verilog tests need Icarus Verilog")
    return path


def simulate(folder, sources, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(text)
    program = folder / "bench.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2005", "-Wall", "-o", str(program),
                               *map(str, sources), str(folder / "bench.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stderr.strip(), compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    summary = re.search(r"checked (\d+), mismatches (\d+)", run.stdout)
    assert summary, run.stdout + run.stderr
    mismatches = [line for line in run.stdout.splitlines() if line.startswith("mismatch ")]
    assert len(mismatches) == int(summary.group(2))
    return int(summary.group(1)), mismatches


def report(mismatches):
    shown = "\n".join(mismatches[:20])
    more = len(mismatches) - 20
    return shown + (f"\n... and {more} more" if more > 0 else "")


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog") / "hvst.v"
    done = subprocess.run([sys.executable, "-m", "hvst.verilog", str(out)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


def test_generated_matches_committed(generated):
    text = generated.read_text()
    assert text.splitlines()[0] == "// generated by python -m hvst.verilog; do not edit"
    assert COMMITTED.read_text() == text, "verilog/hvst.v is stale; run python -m hvst.verilog verilog/hvst.v"


def test_cells_and_ports(generated):
    text = generated.read_text()
    modules = dict(re.findall(r"^module (\w+) \(([^)]*)\);", text, re.M))
    expected = {**{c: ", ".join(inputs(n) + ("Y",)) for c, n in MULLER.items()},
                **{c: ", ".join(pins + (output,)) for c, (pins, output, _) in GATES.items()},
                **{c: ", ".join(outputs) for c, outputs in TIES.items()},
                **{c: "" for c in PHYSICAL}}
    assert modules == expected
    assert not re.search(r"\b(VDD|VSS)\b", text)
    assert not re.search(r"#\s*[\d(]", text), "the models carry no delays until Liberty is characterised"


@pytest.mark.parametrize("cell", MULLER)
def test_muller_cell(cell, generated, tmp_path):
    count = MULLER[cell]
    steps = muller_steps(count, muller)
    checks, mismatches = simulate(tmp_path, [generated], bench(cell, inputs(count), ("Y",), steps))
    assert not mismatches, report(mismatches)
    assert checks == len(steps)


@pytest.mark.parametrize("cell", GATES)
def test_gate_cell(cell, generated, tmp_path):
    pins, output, reference = GATES[cell]
    steps = [("".join(v), None, {output: reference(v)}) for v in itertools.product("01x", repeat=len(pins))]
    checks, mismatches = simulate(tmp_path, [generated], bench(cell, pins, (output,), steps))
    assert not mismatches, report(mismatches)
    assert checks == len(steps)


@pytest.mark.parametrize("cell", TIES)
def test_tie_cell(cell, generated, tmp_path):
    steps = [("", None, TIES[cell])]
    checks, mismatches = simulate(tmp_path, [generated], bench(cell, (), tuple(TIES[cell]), steps))
    assert not mismatches, report(mismatches)
    assert checks == 2


def test_wrong_reference_is_caught(generated, tmp_path):
    steps = muller_steps(2, wrong_muller)
    checks, mismatches = simulate(tmp_path, [generated], bench("hvst_c2_1", inputs(2), ("Y",), steps))
    assert checks == len(steps)
    assert "mismatch hvst_c2_1 state=0 I1,I2=01: Y=0, expected 1" in mismatches


def test_physical_cells_read(generated, tmp_path):
    lines = ["`timescale 1ns/1ps", "module bench;", *[f"    {c} u_{c} ();" for c in PHYSICAL],
             '    initial $display("checked 0, mismatches 0");', "endmodule"]
    checks, mismatches = simulate(tmp_path, [generated], "\n".join(lines) + "\n")
    assert (checks, mismatches) == (0, [])


def test_specify_hook(tmp_path):
    assert verilog.specify() == [] and verilog.specify({}) == []
    text = verilog.library({"hvst_inv_1": {("A", "Y"): (0.05, 0.042)}})
    assert "        (A => Y) = (0.05, 0.042);" in text.splitlines()
    (tmp_path / "timed.v").write_text(text)
    steps = [("0", None, {"Y": "1"}), ("1", None, {"Y": "0"})]
    checks, mismatches = simulate(tmp_path, [tmp_path / "timed.v"], bench("hvst_inv_1", ("A",), ("Y",), steps))
    assert (checks, mismatches) == (2, [])
