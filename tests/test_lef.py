import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "templates" / "lef.tcl"
BODY = "VERSION 5.7 ;\nMACRO adc_core\nEND adc_core\nEND LIBRARY\n"

# Magic's commands as tclsh procedures: each call is logged, and lef write
# leaves a LEF body as Magic would, without a comment.
STUBS = """
proc record {args} {
    set handle [open calls a]
    puts $handle $args
    close $handle
}
proc gds {args} {record gds {*}$args}
proc load {args} {record load {*}$args}
proc lef {mode output args} {
    record lef $mode $output {*}$args
    set handle [open $output w]
    puts -nonewline $handle {%s}
    close $handle
}
proc quit {args} {exit 0}
source %s
"""


def run(folder):
    (folder / "stubs.tcl").write_text(STUBS % (BODY, SCRIPT))
    return subprocess.run(["tclsh", "stubs.tcl"], cwd=folder, capture_output=True, text=True, timeout=30)


def calls(folder):
    path = folder / "calls"
    return path.read_text().splitlines() if path.exists() else []


def test_comment_names_the_command(tmp_path):
    (tmp_path / "adc_core.gds").write_bytes(b"")

    result = run(tmp_path)

    assert result.returncode == 0, result.stderr
    read, load, write = calls(tmp_path)
    assert (read, load) == ("gds read adc_core.gds", "load adc_core")
    assert write == "lef write adc_core.lef -hide"
    first, body = (tmp_path / "adc_core.lef").read_text().split("\n", 1)
    assert first == f"# made in Magic by make lef: {read}; {load}; {write}"
    assert body == BODY


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path)

    assert result.returncode == 1
    assert "no adc_core.gds in" in result.stderr
    assert calls(tmp_path) == []
    assert not (tmp_path / "adc_core.lef").exists()
