import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from ring_wires import Refusal, Wire, judge_drawn, judge_extracted, read_capacitance  # noqa: E402

SCRIPT = ROOT / "scripts" / "ring_wires.py"
BUILDER = ROOT / "tests" / "cases" / "synthetic_ring.py"
NETLISTS = ROOT / "tests" / "cases" / "ring_wires"


def klayout_python():
    for python in (os.environ.get("PYTHON_EXE"), sys.executable):
        if python and subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return python
    return None


KLAYOUT_PYTHON = klayout_python()


@pytest.fixture
def python():
    # a machine without the klayout module fails here, so that the drawn check is never skipped
    if KLAYOUT_PYTHON is None:
        pytest.fail("neither $PYTHON_EXE nor this python imports the klayout module")
    return KLAYOUT_PYTHON


def test_a_python_with_klayout_is_found():
    assert KLAYOUT_PYTHON is not None, "neither $PYTHON_EXE nor this python imports the klayout module"


def ring(python, folder, *options, name="ring.gds"):
    path = folder / name
    built = subprocess.run([python, str(BUILDER), str(path), *options], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return path


def check(python, view, path, *options):
    return subprocess.run([python, str(SCRIPT), view, str(path), *options], capture_output=True, text=True)


def lengths_of(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.match(r"^(\w\[\d+\]): ([\d.]+) um \((.*) um\), cuts (.*)$", line)
        if match:
            layers = dict((layer, float(value)) for layer, value in
                          (part.split() for part in match[3].split(", ")))
            found[match[1]] = (float(match[2]), layers, match[4])
    return found


def assert_verdict(run, view, verdict):
    assert run.returncode == (0 if verdict == "PASS" else 1), run
    assert run.stderr == ""
    assert run.stdout.splitlines()[-1].startswith(f"ring wires {view} {verdict}: ")
    assert sum("ring wires" in line for line in run.stdout.splitlines()) == 1


def assert_refused(run, path, words):
    assert run.returncode == 2, run
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith(f"ring_wires.py: {path}: ")
    assert words in lines[0]
    assert "PASS" not in lines[0]


# drawn ring

@pytest.mark.parametrize("stages", [3, 5, 7])
def test_ring_of_equal_wires_passes(python, tmp_path, stages):
    path = ring(python, tmp_path, "--stages", str(stages))
    run = check(python, "drawn", path, "--stages", str(stages))
    assert_verdict(run, "drawn", "PASS")
    assert sorted(lengths_of(run.stdout)) == sorted(f"p[{j}]" for j in range(2 * stages))
    assert "row A: " in run.stdout and "row B: " in run.stdout


def test_lengths_agree_with_a_hand_count(python, tmp_path):
    run = check(python, "drawn", ring(python, tmp_path))
    found = lengths_of(run.stdout)

    # p[0] in row A: stubs 3000..3200 and 3800..4000, bottom 3000..4000, legs -2000..2000
    metal2 = (3200 - 3000) + (4000 - 3000) + (4000 - 3800)
    metal3 = 2 * (2000 - -2000)
    assert found["p[0]"] == ((metal2 + metal3) / 1000, {"Metal2": metal2 / 1000, "Metal3": metal3 / 1000}, "Via2 4")

    # the fold p[2]: stubs of 200, channel 11800..15200, legs 1800..4600 and 4400..7200
    metal2 = 200 + (15200 - 11800) + 200
    metal3 = (4600 - 1800) + (7200 - 4400)
    assert found["p[2]"] == ((metal2 + metal3) / 1000, {"Metal2": metal2 / 1000, "Metal3": metal3 / 1000}, "Via2 4")

    # p[5], the outn wire of stage 0: stubs 3000..3450 and 3550..4000, bottom 3250..3750, legs -1400..2600
    metal2 = (3450 - 3000) + (3750 - 3250) + (4000 - 3550)
    metal3 = 2 * (2600 - -1400)
    assert found["p[5]"] == ((metal2 + metal3) / 1000, {"Metal2": metal2 / 1000, "Metal3": metal3 / 1000}, "Via2 4")

    # the outn fold p[7]: stub 15000..15450, channel 11100..15450, landing 11500..11700, legs 2400..4350
    # and 4150..6600
    metal2 = (15450 - 15000) + (15450 - 11100) + (11700 - 11500)
    metal3 = (4350 - 2400) + (6600 - 4150)
    assert found["p[7]"] == ((metal2 + metal3) / 1000, {"Metal2": metal2 / 1000, "Metal3": metal3 / 1000}, "Via2 4")


@pytest.mark.parametrize("net", ["p[0]", "p[2]", "p[4]", "p[5]", "p[7]", "p[9]"])
def test_a_wire_one_grid_step_longer_fails(python, tmp_path, net):
    run = check(python, "drawn", ring(python, tmp_path, "--longer", net))
    assert_verdict(run, "drawn", "FAIL")
    assert f"{net} is 0.005 um longer than" in run.stdout


def test_overlapping_pieces_count_once(python, tmp_path):
    run = check(python, "drawn", ring(python, tmp_path, "--split", "p[1]", "--split", "p[2]"))
    assert_verdict(run, "drawn", "PASS")
    assert lengths_of(run.stdout)["p[1]"][0] == 9.4


@pytest.mark.xfail(strict=True, reason="the length is taken over all metals, so a wire that trades Metal3 for a "
                   "wider Metal2 of equal area measures equal, and only the extracted check sees the difference")
def test_a_wire_of_equal_area_on_other_layers_fails(python, tmp_path):
    run = check(python, "drawn", ring(python, tmp_path, "--wide-bottom", "p[1]"))
    found = lengths_of(run.stdout)
    assert found["p[1]"][1] == {"Metal2": 2.4, "Metal3": 7.0}
    assert_verdict(run, "drawn", "FAIL")


@pytest.mark.parametrize("net", ["p[0]", "p[4]", "p[6]"])
def test_a_fifth_via_fails(python, tmp_path, net):
    run = check(python, "drawn", ring(python, tmp_path, "--extra-via", net))
    assert_verdict(run, "drawn", "FAIL")
    assert f"Via2 cuts differ: 5 on {net}, 4 on " in run.stdout


def test_a_wire_on_another_layer_fails(python, tmp_path):
    run = check(python, "drawn", ring(python, tmp_path, "--metal4", "p[3]"))
    assert_verdict(run, "drawn", "FAIL")
    assert "layers differ: " in run.stdout
    assert "p[3] on Metal2 Via2 Metal3 Via3 Metal4" in run.stdout


@pytest.mark.parametrize("end, words", [
    ("A-left", "row A has no dummy at its left end"),
    ("A-right", "row A has no dummy at its right end"),
    ("B-left", "row B has no dummy at its left end"),
    ("B-right", "row B has no dummy at its right end"),
])
def test_a_row_end_without_its_dummy_fails(python, tmp_path, end, words):
    run = check(python, "drawn", ring(python, tmp_path, "--missing-dummy", end))
    assert_verdict(run, "drawn", "FAIL")
    assert words in run.stdout


@pytest.mark.xfail(strict=True, reason="a dummy is a cell whose inputs reach no stage net, so an end cell with "
                   "open inputs counts as one although its inputs are tied to no rail")
def test_an_end_cell_with_open_inputs_fails(python, tmp_path):
    run = check(python, "drawn", ring(python, tmp_path, "--float-dummy", "A-left"))
    assert_verdict(run, "drawn", "FAIL")


def test_other_prefixes_are_read_when_asked(python, tmp_path):
    path = ring(python, tmp_path, "--prefix", "n")
    assert_verdict(check(python, "drawn", path, "--prefix", "n"), "drawn", "PASS")
    assert_refused(check(python, "drawn", path), path, "holds no stage net (p[j])")


@pytest.mark.parametrize("options, check_options, words", [
    (["--no-labels"], [], "holds no stage net (p[j])"),
    (["--label-twice", "p[1]", "p[2]"], [], "label p[2] stands on two nets"),
    (["--label-twice", "p[1]", "p[17]"], [], "p[1] and p[17] are one net"),
    (["--wire-cell", "ring_route"], [], "p[0] has no metal drawn in ring itself"),
    ([], ["--stages", "7"], "holds no p[10], p[11], p[12], p[13]"),
    ([], ["--stages", "6"], "holds no p[10], p[11]"),
    ([], ["--stages", "4"], "holds p[8], p[9] beyond the 8 stage nets of 4 stages"),
    ([], ["--stages", "3"], "holds p[6], p[7], p[8], p[9] beyond the 6 stage nets of 3 stages"),
    ([], ["--top", "ring_top"], "no cell ring_top"),
    ([], ["--delay-cell", "other_delay"], "ring places no other_delay"),
])
def test_drawn_refusals(python, tmp_path, options, check_options, words):
    path = ring(python, tmp_path, *options)
    assert_refused(check(python, "drawn", path, *check_options), path, words)


def test_stages_must_be_a_whole_number(python, tmp_path):
    run = check(python, "drawn", ring(python, tmp_path), "--stages", "5.0")
    assert run.returncode == 2 and run.stdout == ""
    assert "--stages: invalid int value: '5.0'" in run.stderr


def test_drawn_refuses_a_missing_file(python, tmp_path):
    path = tmp_path / "none.gds"
    assert_refused(check(python, "drawn", path), path, "no such file")


def test_drawn_refuses_a_file_that_is_no_gds(python, tmp_path):
    path = tmp_path / "ring.gds"
    path.write_text("* not a layout\n")
    assert_refused(check(python, "drawn", path), path, "not readable as GDS")


def wires_of(lengths):
    return {f"p[{j}]": Wire(areas={"Metal2": 200 * length}, cuts={"Via2": 4}, narrowest={"Metal2": 200})
            for j, length in enumerate(lengths)}


@pytest.mark.parametrize("lengths, passed", [
    ([9400, 9400, 9404.9], True),
    ([9404.9, 9400, 9400], True),
    ([9400, 9400, 9405], False),
    ([9405, 9400, 9400], False),
    ([9395, 9400, 9400], False),
    ([9400, 9400, 9395], False),
])
def test_length_limit_is_one_grid_step(lengths, passed):
    result, lines = judge_drawn(wires_of(lengths), [], {"p"})
    assert result == passed, lines


# extracted netlist

def netlist(name):
    return NETLISTS / f"{name}.spice"


@pytest.mark.parametrize("name, verdict, largest, least", [
    ("equal", "PASS", None, None),
    ("under_limit", "PASS", "p[2] 10.1990 fF", "p[0] 10.0000 fF"),
    ("past_limit", "FAIL", "p[2] 10.2010 fF", "p[0] 10.0000 fF"),
    ("largest_first", "FAIL", "p[0] 10.3000 fF", "p[1] 10.0000 fF"),
    ("largest_last", "FAIL", "p[4] 10.3000 fF", "p[0] 10.0000 fF"),
    ("least_first", "FAIL", "p[1] 10.0000 fF", "p[0] 9.7000 fF"),
    ("least_last", "FAIL", "p[0] 10.0000 fF", "p[4] 9.7000 fF"),
])
def test_extracted_verdicts(python, name, verdict, largest, least):
    run = check(python, "extracted", netlist(name))
    assert_verdict(run, "extracted", verdict)
    assert len(run.stdout.splitlines()) == 6
    if largest:
        assert f"largest {largest}, least {least}" in run.stdout


def test_extracted_reads_other_prefixes_when_asked(python):
    assert_verdict(check(python, "extracted", netlist("differential")), "extracted", "PASS")
    run = check(python, "extracted", netlist("differential"), "--prefix", "p", "--prefix", "n")
    assert_verdict(run, "extracted", "FAIL")
    assert "largest n[3] 10.5000 fF" in run.stdout


@pytest.mark.parametrize("name, words", [
    ("garbled_value", "line 27: capacitor Cw99 has no finite plain number as its value"),
    ("missing_value", "line 27: capacitor Cw99 is not 'name net net value'"),
    ("nan_value", "line 27: capacitor Cw99 has no finite plain number as its value"),
    # signoff writes plain numbers, so a unit suffix is refused rather than guessed
    ("suffixed_value", "line 27: capacitor Cw99 has no finite plain number as its value"),
    ("other_cell", "no .subckt ring"),
    ("no_stage_nets", ".subckt ring holds no stage net (p[j])"),
    ("missing_stage", ".subckt ring holds no p[3]"),
])
def test_extracted_refusals(python, name, words):
    assert_refused(check(python, "extracted", netlist(name)), netlist(name), words)


@pytest.mark.parametrize("stages, words", [
    ("2", ".subckt ring holds p[4] beyond the 4 stage nets of 2 stages"),
    ("3", ".subckt ring holds no p[5]"),
])
def test_extracted_stage_count_is_half_the_stage_nets(python, stages, words):
    assert_refused(check(python, "extracted", netlist("equal"), "--stages", stages), netlist("equal"), words)


@pytest.mark.parametrize("stages, words", [
    (4, "holds p[8], p[9] beyond the 8 stage nets of 4 stages"),
    (6, "holds no p[10], p[11]"),
])
def test_judge_extracted_takes_two_stage_nets_a_stage(stages, words):
    totals = {f"p[{j}]": 1e-15 for j in range(10)}
    passed, lines = judge_extracted(totals, {"p"}, 5)
    assert passed and len(lines) == 11
    with pytest.raises(Refusal, match=re.escape(words)):
        judge_extracted(totals, {"p"}, stages)


def test_extracted_refuses_a_missing_file(python, tmp_path):
    path = tmp_path / "ring.spice"
    assert_refused(check(python, "extracted", path), path, "no such file")


def test_extracted_refuses_a_folder(python, tmp_path):
    assert_refused(check(python, "extracted", tmp_path), tmp_path, "not a file")


def spice(*elements, cell="ring"):
    return "\n".join([f".subckt {cell} vdd vss", *elements, ".ends"]) + "\n"


def test_coupling_counts_on_both_stage_nets():
    totals = read_capacitance(spice("Cw0 p[0] p[1] 1e-15", "Cw1 p[1] vss 2e-15", "Cw2 vdd vss 4e-15"), "ring", {"p"})
    assert totals == pytest.approx({"p[0]": 1e-15, "p[1]": 3e-15}, rel=1e-12)


def test_continued_capacitor_lines_are_joined():
    totals = read_capacitance(spice("Cw0 p[0]", "+ vss 1e-15", "Cw1 p[1] vss 1e-15"), "ring", {"p"})
    assert totals == {"p[0]": 1e-15, "p[1]": 1e-15}


@pytest.mark.parametrize("text, words", [
    (spice("Cw0 p[0] vss -1e-15", "Cw1 p[1] vss 1e-15"), "capacitor Cw0 is negative"),
    (spice("Cw0 p[0] vss inf", "Cw1 p[1] vss 1e-15"), "no finite plain number"),
    (spice("Cw0 p[0] vss 1e-15 m=2", "Cw1 p[1] vss 1e-15"), "is not 'name net net value'"),
    (spice("Cw0 p[0] vss 1e-15") + spice("Cw1 p[1] vss 1e-15"), ".subckt ring appears 2 times"),
    (".subckt ring vdd vss\nCw0 p[0] vss 1e-15\n", ".subckt ring has no .ends"),
])
def test_read_capacitance_refuses(text, words):
    with pytest.raises(Refusal, match=re.escape(words)):
        read_capacitance(text, "ring", {"p"})


@pytest.mark.parametrize("totals, words", [
    ({}, "holds no stage net"),
    ({"p[0]": 1e-15}, "a single stage net p[0]"),
    ({"p[0]": 1e-15, "p[1]": 0.0}, "no capacitance on p[1]"),
    ({"p[0]": 1e-15, "p[2]": 1e-15}, "holds no p[1]"),
])
def test_judge_extracted_refuses(totals, words):
    with pytest.raises(Refusal, match=re.escape(words)):
        judge_extracted(totals, {"p"})


def test_drawn_refuses_without_the_klayout_module(python, tmp_path):
    # -S leaves out site-packages, where the klayout module lives
    path = ring(python, tmp_path)
    run = subprocess.run([sys.executable, "-S", str(SCRIPT), "drawn", str(path)], capture_output=True, text=True)
    assert_refused(run, path, "the klayout module is not importable by this python")
