import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "crossings"))

import crossings  # noqa: E402

OUTPUT = """ota ss_hot_16: gm_s=2.3523e-07, gout_s=6.7296e-10, gm_us=0.23523, rout_gohm=1.486, gain_db=50.87
row ota_gm, met on the schematic: 0.2352349 uS (at least 0.15, at most 0.5) at ss_hot_16
vref ss_hot_16: vref_v=0.95, drift_mv=9.1, tc_ppm=137
row vref_slope, missed on the schematic: 252 ppm/K (at most 200) at ss_hot_16
startup ss_hot_16 garbled
Not a sign-off. Schematic of perlow_ls_up; runs in build/crossings/ss_hot_16/spec
"""


def test_figures_are_read_by_bench():
    figures, _ = crossings.parse(OUTPUT)
    assert figures[("ota", "gm_us")] == "0.23523"
    assert figures[("vref", "tc_ppm")] == "137"
    assert ("startup", "iref_na") not in figures


def test_rows_keep_their_outcome_and_limit():
    _, rows = crossings.parse(OUTPUT)
    assert rows["ota_gm"] == ("met on the schematic", "at least 0.15, at most 0.5 uS")
    assert rows["vref_slope"] == ("missed on the schematic", "at most 200 ppm/K")


def test_a_miss_and_a_missing_figure_are_failures():
    assert crossings.cell("0.23523", ("met on the schematic", "")) == "0.23523"
    assert crossings.cell("252", ("missed on the schematic", "")).startswith("**FAIL")
    assert crossings.cell(None, None).startswith("**FAIL")
    assert crossings.cell("3.1", None) == "3.1"


def test_a_row_at_a_swept_load_is_read():
    _, rows = crossings.parse("row phase_margin, met on the schematic: 64.3 deg (at least 45) at ss_hot_16 iload=1u\n")
    assert rows["phase_margin"] == ("met on the schematic", "at least 45 deg")
