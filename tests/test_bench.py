import os
import re
from pathlib import Path

import pytest

from bakeplate.bench import BenchError, read_figures, run_ngspice

CASES = Path(__file__).parent / "cases"

# every figure that a bench of the sweep prints, and the ones the mismatch report reads
FIGURES = ["ratio_error_pct", "cascode_change_pct", "imbalance_pct", "wrong_outputs",
           "delay_rise_ps", "delay_fall_ps", "change", "vgs",
           "icp_ua", "mismatch_pct", "icp_change_pct", "pull_ua"]


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("text", [
    "",
    "some other = 1.0\n",
    "{name} = abc\n",
    "{name} = nan\n",
    "{name} = inf\n",
    "{name} = 1.0 %\n",
    "{name}: 1.0\n",
])
def test_missing_or_garbled_output_fails(text, name):
    with pytest.raises(BenchError):
        read_figures(text.format(name=name), name)


def test_every_value_in_order():
    assert read_figures("x = 1\ny = 5\nx = 2.5e-3\n", "x") == [1, 2.5e-3]


# ngspice's own verdict

# what every good run prints, gmin stepping included
START = ("\nNote: No compatibility mode selected!\n\n\nCircuit: * pump\n\n"
         "Using SPARSE 1.3 as Direct Linear Solver\n")
GOOD = (START + " Reference value :  1.24518e-07\r Reference value :  2.53207e-07\r\n"
        "No. of Data Rows : 2416\nNote: Simulation executed from .control section \n")
GOOD_ERRORS = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


@pytest.fixture
def replayed(tmp_path, monkeypatch):
    """A stand-in ngspice that prints what the test leaves in the run folder."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").symlink_to(CASES / "ngspice_replays.sh")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def run(stdout, stderr):
        folder = tmp_path / "run"
        folder.mkdir(exist_ok=True)
        (folder / "stdout.txt").write_text(stdout)
        (folder / "stderr.txt").write_text(stderr)
        return run_ngspice("* replayed\n.control\n.endc\n.end\n", folder)

    return run


def test_notes_of_a_good_run_pass(replayed):
    assert "Dynamic gmin stepping completed" in replayed(GOOD, GOOD_ERRORS)


@pytest.mark.parametrize("stdout, stderr", [
    (" Reference value :  3.50000e-01\rError: no such vector @m.xa.mb[vds]\n", ""),
    (" Reference value :  3.50000e-01\r", "Error: no such vector @m.xa.mb[vds]\n"),
    (" Reference value :  3.50000e-01", "Error: no such vector @m.xa.mb[vds]\n"),
])
def test_error_after_progress_text_fails(replayed, stdout, stderr):
    with pytest.raises(BenchError, match=re.escape("'Error: no such vector @m.xa.mb[vds]'")):
        replayed(START + stdout, stderr)


# Each deck has no dc solution. ngspice 45 reports a singular matrix, fails gmin and source
# stepping, and takes a pseudo-transient op (10 V on the capacitor, 10 A in the inductor)
# with exit status 0.
@pytest.mark.parametrize("circuit, node", [
    (["I1 0 F 1u", "C1 F 0 1p", "R1 A 0 1k", "V1 A 0 1"], "f"),
    (["V1 A 0 1", "L1 A 0 1u", "R1 A 0 1k"], "l1#branch"),
    (["V1 A 0 1", "R1 A 0 1k", "R2 B C 1k"], "b"),
])
@pytest.mark.parametrize("analysis", ["op", "dc V1 0 1 0.5", "tran 1n 10n"])
def test_singular_matrix_fails(tmp_path, circuit, node, analysis):
    deck = "\n".join(["* no dc solution", *circuit, ".control", analysis, "print all", ".endc",
                      ".end", ""])
    reason = f"'Warning: singular matrix:  check node {node}'"
    with pytest.raises(BenchError, match=re.escape(reason)):
        run_ngspice(deck, tmp_path)
    log = (tmp_path / "run.log").read_text()
    assert "Note: Transient op finished successfully" in log


# ngspice 45 leaves num_threads unset, runs on two threads, and ignores OMP_NUM_THREADS.
def test_run_is_on_one_thread(tmp_path):
    deck = "\n".join(["* threads", "V1 a 0 1", "R1 a 0 1k", ".control", "echo threads=$num_threads",
                      "op", ".endc", ".end", ""])
    output = run_ngspice(deck, tmp_path)
    assert "threads=1" in output.splitlines()


def test_deck_without_control_section_fails(tmp_path):
    deck = "\n".join(["* no control", "V1 a 0 1", "R1 a 0 1k", ".op", ".end", ""])
    with pytest.raises(BenchError, match="no .control section"):
        run_ngspice(deck, tmp_path)
    assert not (tmp_path / "run.sp").exists()


def test_run_past_its_cpu_limit_fails(tmp_path):
    # a million time points of a 1 GHz sine take far more than a second of CPU
    deck = "\n".join(["* long", "V1 a 0 sin(0 1 1G)", "R1 a b 1k", "C1 b 0 1p", ".control",
                      "tran 1p 1u", ".endc", ".end", ""])
    with pytest.raises(BenchError, match="within 1 s of CPU"):
        run_ngspice(deck, tmp_path, cpu_seconds=1)
