import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def spec_rows_matched(pending_text, signoff_dir):
    """{pending key: [spec rows it matches]} for every NAME:spec:ITEM row of the list."""
    found = {}
    for line in pending_text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise ValueError(f"pending row without a reason of three words: {line!r}")
        key = parts[0]
        fields = key.split(":")
        if len(fields) < 3 or fields[1] != "spec":
            continue
        limits = Path(signoff_dir) / f"{fields[0]}.limits.toml"
        if not limits.is_file():
            raise FileNotFoundError(f"{key}: no limits file {limits}")
        names = [row["name"] for row in tomllib.loads(limits.read_text()).get("spec", [])]
        pattern = re.compile(".*".join(map(re.escape, fields[2].split("*"))))
        found[key] = [name for name in names if pattern.fullmatch(name)]
    return found


def test_each_pending_spec_row_names_one_row():
    found = spec_rows_matched((ROOT / "signoff/pending").read_text(), ROOT / "signoff")
    assert found, "no spec row on the pending list was read"
    assert {key: names for key, names in found.items() if len(names) != 1} == {}


def test_wildcard_over_two_rows_is_caught():
    found = spec_rows_matched("sc_integrator:spec:coef_error*   one row for three benches\n", ROOT / "signoff")
    assert found == {"sc_integrator:spec:coef_error*": ["coef_error_sweep", "coef_error_bits", "coef_error_mc"]}


def test_row_of_no_spec_row_is_caught():
    found = spec_rows_matched("preset_sram:spec:patterns*   a row of no bench\n", ROOT / "signoff")
    assert found == {"preset_sram:spec:patterns*": []}


def test_missing_limits_or_reason_fails():
    with pytest.raises(FileNotFoundError):
        spec_rows_matched("noblock:spec:gain   the gain is not met\n", ROOT / "signoff")
    with pytest.raises(ValueError, match="reason"):
        spec_rows_matched("sc_integrator:spec:settling* open\n", ROOT / "signoff")
