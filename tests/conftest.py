import json
from pathlib import Path

import pytest

from hvst import kit

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def kit_table():
    return kit.root() / kit.RULE_TABLE


@pytest.fixture
def rule_table(tmp_path, kit_table):
    def write(changes=None, drop=(), name="rules.json"):
        table = json.loads(kit_table.read_text())
        for rule, value in (changes or {}).items():
            table["drc_rules"][rule.replace(".", "_")] = value
        for rule in drop:
            del table["drc_rules"][rule.replace(".", "_")]
        path = tmp_path / name
        path.write_text(json.dumps(table, indent=1))
        return path

    return write
