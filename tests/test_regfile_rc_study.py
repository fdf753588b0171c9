"""Register file RC check study"""

import pytest

from test_column_studies import ROOT, load

study = load(ROOT / "studies" / "regfile_rc" / "run.py", "regfile_rc")

CONFIG = """include = "signoff/regfile.limits.toml"

[library]
cells = ["regfile"]
parasitics = "c"

[[bench]]
name = "pattern"
deck = "benches/pattern.sp"
post = ".venv/bin/python benches/pattern.py"
"""

OUTPUT = """pattern ss_1v60_125: errors=0, min_split_mv=1062.2, min_early_split_mv=-3.5
pattern tt_1v80_27: errors=2, min_split_mv=1265.5, min_early_split_mv=613.8
row write_read, met on the schematic: 0 bits (at most 0) at ss_1v60_125
"""


def test_copy_asks_for_rc_and_a_long_run():
    text = study.rc_config(CONFIG)
    print(text)
    assert 'parasitics = "rc"' in text and 'parasitics = "c"' not in text
    assert f'deck = "benches/pattern.sp"\nminutes = {study.MINUTES}' in text


@pytest.mark.parametrize("broken, message", [
    (CONFIG.replace('parasitics = "c"', 'parasitics = "rc"'), "no C-only parasitics"),
    (CONFIG.replace("benches/pattern.sp", "benches/column.sp"), "no pattern bench"),
])
def test_copy_of_another_configuration_fails(broken, message):
    with pytest.raises(study.StudyError, match=message):
        study.rc_config(broken)


@pytest.mark.parametrize("corner, errors, early", [("ss_1v60_125", 0, -3.5), ("tt_1v80_27", 2, 613.8)])
def test_figures_are_read_for_their_own_corner(corner, errors, early):
    found = study.figures(OUTPUT, corner)
    print(f"{corner}: {found}")
    assert found["errors"] == errors and found["min_early_split_mv"] == early


@pytest.mark.parametrize("output, message", [
    (OUTPUT, "no pattern line for ff_1v95_n40"),
    ("pattern ff_1v95_n40: errors=0, min_split_mv=1371.9\n", "min_early_split_mv not printed"),
])
def test_missing_figures_fail(output, message):
    with pytest.raises(study.StudyError, match=message):
        study.figures(output, "ff_1v95_n40")
