# ==============================================================================
# test_recal.py : tests of the recalibration deck generator
# ==============================================================================

import pathlib
import re
import shutil

import pytest

from caldac import recal

ROOT = pathlib.Path(__file__).parent.parent
STIMULUS = """.param t_stop=8500n
.param t_pre0_from=1300n t_pre0_to=1350n
.param t_pre1_from=1450n t_pre1_to=1500n
.param t_pre2_from=1600n t_pre2_to=1650n
.param t_pre3_from=1750n t_pre3_to=1800n
.param t_post0_from=8000n t_post0_to=8050n
.param t_post1_from=8150n t_post1_to=8200n
.param t_post2_from=8300n t_post2_to=8350n
.param t_post3_from=8450n t_post3_to=8500n
"""


@pytest.fixture
def project(tmp_path):
    """The calib deck as committed, beside a stimulus with its readout windows."""
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "calib.sp", tmp_path / "benches" / "calib.sp")
    stimulus = tmp_path / "build" / "stimulus"
    stimulus.mkdir(parents=True)
    (stimulus / "calib.spice").write_text(STIMULUS)
    return tmp_path


def generate(project, capsys):
    code = recal.main(["--calib", str(project / "benches" / "calib.sp"),
                       "--out", str(project / "build" / "recal")])
    return code, capsys.readouterr().err


def edit_deck(project, old, new):
    deck = project / "benches" / "calib.sp"
    text = deck.read_text()
    assert old in text
    deck.write_text(text.replace(old, new, 1))


# ------------------------------------------------------------------------------
# Generated deck
# ------------------------------------------------------------------------------
def test_deck_holds_codes_and_reads_each_temperature(project, capsys):
    code, _ = generate(project, capsys)
    assert code == 0
    deck = (project / "build" / "recal" / "recal.sp").read_text()

    assert deck.splitlines()[0].startswith("recal:")
    assert len(re.findall(r"^bhold\d_\d HTRIM\d_\d VSS", deck, re.MULTILINE)) == 32
    for unit in range(4):
        decoder = re.search(rf"^xdecode{unit} .*$", deck, re.MULTILINE).group(0)
        assert decoder.split()[3:11] == [f"HTRIM{unit}_{bit}" for bit in range(7, -1, -1)]
        assert decoder.split()[11:13] == [f"U0_{unit}", f"U0N_{unit}"]
        assert decoder.split()[-1] == "trim_decoder"
    fsm = deck[deck.index("\nxfsm "):deck.index("\n* Transistor decoders")]
    assert fsm.count("FSM_") == 96 and not re.search(r"[ +]U0_0\b", fsm)
    assert re.search(r"^xdriver31 \S+ \S+ \S+ \S+ HPARK31 ", deck, re.MULTILINE)
    assert re.search(r"^xfsm .* PARK31 ", deck, re.MULTILINE)

    # calibration first, then one reset and readout a temperature
    control = deck[deck.index(".control"):]
    assert control.index("\nrun\n") < control.index("alterparam hold = 1")
    assert control.count("\nreset\n") == 3
    for temp in ("27", "-40", "85"):
        assert f"option temp={temp}\n" in control
    for tag in ("27c", "m40c", "85c"):
        assert f"trim_error_pct_{tag}" in control


def test_reference_parks_around_the_bleed_window(project, capsys):
    generate(project, capsys)
    deck = (project / "build" / "recal" / "recal.sp").read_text()
    assert ".param t_refpark_from=3800n t_refpark_to=4100n" in deck
    assert deck.count("meas tran refp_bleed avg i(vmr) from=4.00u to=4.05u") == 4
    assert deck.count("tran 20p 8500n 0 5n") == 3


def test_measures_move_into_the_control_section(project, capsys):
    generate(project, capsys)
    deck = (project / "build" / "recal" / "recal.sp").read_text()
    assert not re.search(r"^\.meas", deck, re.MULTILINE | re.IGNORECASE)
    assert "meas tran cell2_post avg i(vmp) from=8300n to=8350n" in deck
    assert "{" not in "".join(line for line in deck.splitlines() if line.startswith("meas"))


def test_bit_levels_are_parenthesised(project, capsys):
    generate(project, capsys)
    deck = (project / "build" / "recal" / "recal.sp").read_text()
    line = re.search(r"^bhold2_5 .*$", deck, re.MULTILINE).group(0)
    assert "? ({floor(code2/32)-2*floor(code2/64)})*{vdd} : v(TRIM2_5)" in line


def test_includes_resolve_from_the_output_folder(project, capsys):
    generate(project, capsys)
    out = project / "build" / "recal"
    includes = re.findall(r"^\.include (\S+)", (out / "recal.sp").read_text(), re.MULTILINE)
    assert "../stimulus/calib.spice" in includes
    assert (out / "../stimulus/calib.spice").is_file()
    assert "../../benches/ibias_source.spice" in includes
    assert 'deck    = "' in (out / "recal.toml").read_text()


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_deck(tmp_path, capsys):
    code = recal.main(["--calib", str(tmp_path / "calib.sp"), "--out", str(tmp_path)])
    assert code == 2
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "recal.sp").exists()


def test_missing_stimulus(project, capsys):
    (project / "build" / "stimulus" / "calib.spice").unlink()
    code, error = generate(project, capsys)
    assert code == 2 and "make stimuli" in error


def test_stimulus_without_windows(project, capsys):
    (project / "build" / "stimulus" / "calib.spice").write_text(".param t_stop=8500n\n")
    code, error = generate(project, capsys)
    assert code == 2 and "t_post0_from" in error


@pytest.mark.parametrize("old, new, message", [
    ("calib:", "step:", "title line"),
    ("U0N_2 U1_2", "U0N_2 X1_2", "carries 95 steering lines"),
    (".meas tran ref3_post ", ".meas tran ref3_late ", "ref3_post"),
    ("from={t_post1_from}", "from={t_post1_start}", "t_post1_start"),
])
def test_garbled_deck(project, capsys, old, new, message):
    edit_deck(project, old, new)
    code, error = generate(project, capsys)
    assert code == 2 and message in error


def test_worst_error_takes_the_largest_magnitude():
    values = {"a": -0.3, "b": 0.1, "c": 0.25, "d": -0.05}
    expression = recal.worst(list(values))
    assert eval(expression, {"abs": abs}, values) == pytest.approx(0.3)


def test_missing_run_command(project, capsys):
    edit_deck(project, "\nrun\n", "\n")
    code, error = generate(project, capsys)
    assert code == 2 and "run command" in error
