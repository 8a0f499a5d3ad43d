import pytest

from fogsize.benches.common import BenchError, flattened, read_waveforms


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


ROWS = [(0, 0.1, 0.2), (1e-9, 0.3, 0.4), (2e-9, 0.5, 0.6)]


def test_an_inner_net_is_read_under_its_extracted_name(tmp_path):
    path = write(tmp_path / "run.data", ["time", "v(xdut.vout)", "v(xdut.xcomparator_edge_p)"], ROWS)
    data = read_waveforms(path, ["v(xdut.vout)", "v(xdut.xcomparator.edge_p)"])
    assert list(data["v(xdut.xcomparator.edge_p)"]) == [0.2, 0.4, 0.6]


def test_the_schematic_name_wins_where_both_are_written(tmp_path):
    path = write(tmp_path / "run.data", ["time", "v(xdut.xcomparator.edge_p)", "v(xdut.xcomparator_edge_p)"], ROWS)
    data = read_waveforms(path, ["v(xdut.xcomparator.edge_p)"])
    assert list(data["v(xdut.xcomparator.edge_p)"]) == [0.1, 0.3, 0.5]


def test_an_inner_net_under_neither_name_fails(tmp_path):
    path = write(tmp_path / "run.data", ["time", "v(xdut.vout)", "v(xdut.xcomparator_edge_n)"], ROWS)
    with pytest.raises(BenchError, match="no column v\\(xdut.xcomparator.edge_p\\)"):
        read_waveforms(path, ["v(xdut.xcomparator.edge_p)"])


@pytest.mark.parametrize("name, flat", [
    ("v(xdut.xcomparator.cap_p)", "v(xdut.xcomparator_cap_p)"),
    ("v(xdut.x1.x2.n)", "v(xdut.x1_x2_n)"),
    ("v(xdut.vout)", None),
    ("v(vout)", None),
    ("i(vvdd)", None),
])
def test_flattened_names(name, flat):
    assert flattened(name) == flat
