import json
import math

import pytest

from fogsize import datasheet
from fogsize.datasheet import DatasheetError

LIMITS = """
[[spec]]
name = "dnl"
figure = "linearity.dnl_lsb"
max = 0.9
unit = "LSB"
about = "worst |DNL| of the behavioural SAR loop"

[[spec]]
name = "core_power"
figure = "supply.core_power_uw"
max = 10
unit = "uW"
about = "analog core at 50 kS/s"

[[spec]]
name = "enob"
figure = "linearity.enob_bits"
min = 9.0
unit = "bit"
about = "coherent FFT of the behavioural SAR loop"
stretch = true

[[spec]]
name = "offset_sigma"
figure = "comparator.offset_mv"
max = 2.0
unit = "mV"
about = "comparator input offset, sigma over mismatch samples"
stretch = true
"""

CONFIG = """
[[spec]]
name = "headroom"
figure = "conversion.headroom_mv"
min = 150
unit = "mV"
about = "least distance from either rail"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst \\|DNL\\| of the behavioural SAR loop | at most 0.9 | 0.4982 | LSB | ff_hot sample 2 | 0.1 | 0.4982 | met |
| analog core at 50 kS/s | at most 10 | 4.1052 | uW | ff_hot | 3.5214 | 4.1052 | met |
| coherent FFT of the behavioural SAR loop | at least 9 | 9.3793 | bit | tt sample 2 | 9.3793 | 9.4393 | met (stretch) |
| comparator input offset, sigma over mismatch samples | at most 2 | 1.1494 | mV | tt, sigma of 40 samples | 1.1494 | 1.1494 | met (stretch) |
| least distance from either rail | at least 150 | 371.58 | mV | ss_cold bits=10 | 371.58 | 458.48 | met |
"""

VALUES = """row,where,value,unit,netlist
dnl,tt sample 1,0.138,LSB,layout
dnl,ff_hot sample 2,0.4982,LSB,layout
core_power,tt,3.5989,uW,layout
core_power,ff_hot,4.1052,uW,layout
enob,tt sample 1,9.4393,bit,layout
enob,tt sample 2,9.3793,bit,layout
offset_sigma,"tt, sigma of 40 samples",1.149375164116105,mV,layout
headroom,ss_cold bits=10,371.58,mV,layout
headroom,tt bits=10,458.48,mV,layout
"""

OFFSETS = """run = "signoff sim, 260 samples"
first_seed = 41
samples = 260
sigma_mv = 1.5312
sets = 6
least_set_mv = 1.1300
greatest_set_mv = 1.9200
"""

WEIGHTS = "\n".join(f"weight_bit{k} = {2.0 ** k:.6f}" for k in range(10)) + "\n"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec" / "linearity" / "ff_hot_sample_2").mkdir(parents=True)
    report = {"verdict": "OPEN", "figures": {"spec.dnl": 0.4982},
              "checks": {"spec": {"items": [{"name": "dnl", "status": "pass", "text": "0.4982 LSB"},
                                            {"name": "headroom", "status": "pass", "text": "371.58 mV"}]}}}
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "values.csv").write_text(VALUES)
    (folder / "spec" / "linearity" / "ff_hot_sample_2" / "command.log").write_text(WEIGHTS)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "offsets.toml").write_text(OFFSETS)
    return tmp_path


def built(root):
    return datasheet.build(root / "run", root / "offsets.toml", root / "limits.toml", root / "config.toml")


def rendered(root):
    report, values, rows, found, record = built(root)
    return datasheet.render(report, rows, found, record, datasheet.worst_sample(values), "abc1234",
                            "signoff run signoff/adc_core.toml", "adc_core_layout.png", "plot.png"), rows, found


# SECOND METHOD

def test_energy_and_figure_of_merit_against_the_hand_values():
    # 4 uW at 50 kS/s is 80 pJ a conversion; over 2^9 steps, 156.25 fJ
    assert datasheet.energy_per_conversion(4.0) == pytest.approx(80.0, rel=1e-12)
    assert datasheet.walden(4.0, 9.0) == pytest.approx(156.25, rel=1e-12)
    # a factor of two, or ENOB in place of 2^ENOB, would be far off
    assert not math.isclose(datasheet.walden(4.0, 9.0), 2 * 156.25, rel_tol=0.1)
    assert not math.isclose(datasheet.walden(4.0, 9.0), 4e-6 / (9 * 50e3) * 1e15, rel_tol=0.1)


def test_the_figures_of_merit_of_a_run(run):
    _, _, _, found, _ = built(run)
    figure = {item["name"]: item for item in found}
    assert figure["core_power_tt"]["value"] == 3.5989
    assert figure["energy_per_conversion"]["value"] == pytest.approx(3.5989e-6 / 50e3 * 1e12)
    assert figure["enob_tt"]["value"] == 9.3793
    assert figure["walden_fom"]["value"] == pytest.approx(3.5989e-6 / (2 ** 9.3793 * 50e3) * 1e15)
    assert figure["offset_sigma_fresh"]["value"] == 1.5312


# THE RUN'S TABLE

def test_each_row_has_its_limit_worst_corner_and_margin(run):
    _, _, rows, _, _ = built(run)
    row = {item["name"]: item for item in rows}
    assert row["dnl"]["worst"] == "0.4982" and row["dnl"]["where"] == "ff_hot sample 2"
    assert row["dnl"]["margin"] == "+0.4018"
    # a row with a lower limit measures its margin upward
    assert row["headroom"]["margin"] == "+221.58" and row["headroom"]["own"]
    assert row["enob"]["stretch"] and row["enob"]["margin"] == "+0.3793"


def test_a_rendered_datasheet_matches_its_run(run):
    text, rows, found = rendered(run)
    assert text.startswith("<!-- generated by python3 -m fogsize.views datasheet")
    assert "commit abc1234" in text
    assert datasheet.compare(text, rows, found) == []


@pytest.mark.parametrize("run_value, fails", [(0.49825 + 1e-6, True), (0.49825 - 1e-6, False),
                                              (0.49815 - 1e-6, True), (0.49815 + 1e-6, False)])
def test_a_figure_just_past_its_printed_digit_fails(run, run_value, fails):
    text, rows, found = rendered(run)
    for row in rows:
        if row["name"] == "dnl":
            row["worst_value"] = run_value
            row["margin_value"] = 0.9 - run_value
    problems = datasheet.compare(text, rows, found)
    assert bool(problems) == fails


def test_a_figure_of_merit_just_past_its_printed_digit_fails(run):
    text, rows, found = rendered(run)
    for item in found:
        if item["name"] == "walden_fom":
            printed = float(item["text"])
            item["value"] = printed + 0.0501
            assert datasheet.compare(text, rows, found)
            item["value"] = printed + 0.0499
            assert not datasheet.compare(text, rows, found)


def test_a_missing_row_fails(run):
    text, rows, found = rendered(run)
    shorter = "\n".join(line for line in text.splitlines() if not line.startswith("| `headroom`"))
    assert datasheet.compare(shorter, rows, found) == ["no row headroom"]


def test_another_corner_fails(run):
    text, rows, found = rendered(run)
    assert datasheet.compare(text.replace("| ff_hot sample 2 |", "| tt sample 2 |"), rows, found)


def test_a_missing_or_garbled_report_fails(run):
    (run / "run" / "report.json").write_text("{not json")
    with pytest.raises(DatasheetError, match="not JSON"):
        built(run)
    (run / "run" / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {}, "checks": {}}))
    with pytest.raises(DatasheetError, match="no spec check"):
        built(run)
    (run / "run" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        built(run)


def test_a_garbled_table_or_values_fails(run):
    (run / "run" / "spec" / "values.csv").write_text(VALUES.replace("0.4982,LSB", "lots,LSB"))
    with pytest.raises(DatasheetError, match="not a number"):
        built(run)
    (run / "run" / "spec" / "values.csv").write_text(VALUES)
    (run / "run" / "spec" / "table.md").write_text(TABLE.replace("| met |\n| analog", "|\n| analog"))
    with pytest.raises(DatasheetError, match="eight cells"):
        built(run)


# NUMBERS

@pytest.mark.parametrize("text, half", [("0.4982", 0.00005), ("371.58", 0.005), ("1", 0.5), ("+0.4018", 0.00005),
                                        ("1.6123e+05", 5.0), ("-12.5", 0.05)])
def test_half_a_unit_of_the_last_printed_digit(text, half):
    assert datasheet.tolerance(text) == pytest.approx(half)


def test_a_word_is_no_number():
    with pytest.raises(DatasheetError):
        datasheet.tolerance("met")


# FRESH SEEDS

def test_the_offset_record_of_fresh_seeds(tmp_path):
    for number in range(41, 41 + 80):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "command.log").write_text(f"trip point\noffset_mv = {(-1) ** number * 1.5}\n")
    values = datasheet.offsets_of(tmp_path, 41, 120)
    assert len(values) == 80
    record = datasheet.offsets_record(values, 41, "signoff sim")
    assert record.startswith("# generated by python3 -m fogsize.views datasheet offsets")
    assert "sets = 2" in record and "samples = 80" in record
    assert datasheet.sigma([1.0, -1.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.offsets_of(tmp_path, 41, 121)
    (tmp_path / "tt_sample_60" / "command.log").write_text("offset_mv = lots\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.offsets_of(tmp_path, 41, 120)
