import pytest

from fogsize.benches import differences
from fogsize.benches.common import BenchError


def make_run(folder, bench, values, samples=()):
    for corner in differences.CORNERS:
        path = folder / "spec" / bench / corner
        path.mkdir(parents=True)
        path.joinpath("command.log").write_text(
            "step total: 1 s\n" + "".join(f"{name} = {value}\n" for name, value in values[corner].items()))
    for k, offset in enumerate(samples, start=1):
        path = folder / "spec" / bench / f"tt_sample_{k}"
        path.mkdir(parents=True)
        path.joinpath("command.log").write_text(f"offset_mv = {offset}\n")
    return folder


def flat(value, **names):
    return {corner: {"resolution_uv": value, **names} for corner in differences.CORNERS}


def test_difference_is_extraction_minus_schematic(tmp_path):
    schematic = make_run(tmp_path / "s", "comparator", flat(10.0))
    extracted = make_run(tmp_path / "x", "comparator", flat(12.5))
    assert "| resolution_uv | tt | 10 | 12.5 | +2.5 |" in differences.table(schematic, extracted, "comparator")
    assert "| resolution_uv | tt | 12.5 | 10 | -2.5 |" in differences.table(extracted, schematic, "comparator")


def test_sigma_of_the_samples(tmp_path):
    schematic = make_run(tmp_path / "s", "comparator", flat(1.0), samples=(0.0, 2.0))
    extracted = make_run(tmp_path / "x", "comparator", flat(1.0), samples=(0.0, 4.0))
    assert differences.table(schematic, extracted, "comparator")[-1] == \
        "| offset_mv, sigma of 2 samples | tt | 1.414 | 2.828 | +1.414 |"


def test_unequal_sample_counts_fail(tmp_path):
    schematic = make_run(tmp_path / "s", "comparator", flat(1.0), samples=(0.0, 2.0))
    extracted = make_run(tmp_path / "x", "comparator", flat(1.0), samples=(0.0, 2.0, 1.0))
    with pytest.raises(BenchError, match="2 schematic and 3 extracted samples"):
        differences.table(schematic, extracted, "comparator")


def test_other_figures_fail(tmp_path):
    schematic = make_run(tmp_path / "s", "noise", flat(1.0))
    extracted = make_run(tmp_path / "x", "noise", flat(1.0, ramp_uv=2.0))
    with pytest.raises(BenchError, match="other figures"):
        differences.table(schematic, extracted, "noise")


def test_missing_run_fails(tmp_path):
    schematic = make_run(tmp_path / "s", "noise", flat(1.0))
    with pytest.raises(BenchError, match="no such folder"):
        differences.table(schematic, tmp_path / "x", "noise")


def test_missing_corner_fails(tmp_path):
    schematic = make_run(tmp_path / "s", "noise", flat(1.0))
    extracted = make_run(tmp_path / "x", "noise", flat(1.0))
    (extracted / "spec" / "noise" / "ff_hot" / "command.log").unlink()
    with pytest.raises(BenchError, match="ff_hot/command.log: no such file"):
        differences.table(schematic, extracted, "noise")


@pytest.mark.parametrize("text", ["nan", "1.2.3"])
def test_garbled_figure_fails(tmp_path, text):
    schematic = make_run(tmp_path / "s", "noise", flat(1.0))
    extracted = make_run(tmp_path / "x", "noise", flat(text))
    with pytest.raises(BenchError, match="is not a number"):
        differences.table(schematic, extracted, "noise")


def test_log_without_figures_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("step total: 1 s\n")
    with pytest.raises(BenchError, match="no figure printed"):
        differences.figures(path)


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    code = differences.main(["--comparator", str(tmp_path / "a"), str(tmp_path / "b"),
                             "--noise", str(tmp_path / "c"), str(tmp_path / "d"), "--write", str(tmp_path / "out.md")])
    assert code == 1
    assert "no such folder" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()
