import json

import pytest

from bakeplate.bench import BenchError
from designs.pfd_cp import budget

SIZES = {"delay_stages": 10, "dummy": {"c_up": 100e-15, "c_down": 100e-15},
         "charge": {"budget_fc": 0.365}}


def driver(skip=None):
    errors = {name: 5.0 if vdd == 1.3 else -5.0 if vdd == 1.1 else 0.0
              for _, name, vdd in budget.points() if name != skip}
    return {"error_mv": errors, "offset_sigma_mv": 1.0, "offset_3sigma_fc": 0.6}


def study():
    names = [name for _, name, _ in budget.points()]
    skew = {"rise": 10e-12, "fall": 20e-12}
    return {"pulses": {"10": {name: 1e-9 for name in names}},
            "drive": {name: {"UP": {"skew": skew}, "DN": {"skew": {"rise": 30e-12,
                                                                   "fall": 40e-12}}}
                      for name in names},
            "sensitivity": {name: {"s_fc_per_ps": 0.1} for name in names}}


def spec(tmp_path, up=51.0, down=49.0, q0=20.0, skip=None):
    root = tmp_path / "spec"
    for folder, _, _ in budget.points():
        for bench, text in (("pump", f"icp_ua = {up}\nicp_ua = {down}\nmismatch_pct = 4\n"),
                            ("deadzone", f"icp_ua = 50\nq0_fc = {q0}\nq0_fc = 0\n")):
            if (bench, folder) == skip:
                continue
            (root / bench / folder).mkdir(parents=True)
            (root / bench / folder / "run.log").write_text(text)
    for index, value in enumerate((1.0, -1.0, 3.0, -3.0), start=1):
        path = root / "pump_mc" / f"tt_sample_{index}"
        path.mkdir(parents=True)
        (path / "run.log").write_text(f"mismatch_pct = {value}\n")
    return root


def test_terms_by_hand(tmp_path):
    rows = {row["point"]: row for row in budget.terms(spec(tmp_path), study(), SIZES, driver())}
    high = rows["tt 27 C 1.3 V"]
    # 2 uA over 1 ns, 200 fF 5 mV off, 0.1 fC/ps over the mean skew of 25 ps
    assert high["mismatch"] == pytest.approx(2.0)
    assert high["dummy"] == pytest.approx(1.0)
    assert high["skew"] == pytest.approx(2.5)
    assert high["rest"] == pytest.approx(20.0 - 5.5)
    assert rows["tt 27 C 1.1 V"]["dummy"] == pytest.approx(-1.0)


def test_swapped_currents_change_the_sign(tmp_path):
    rows = budget.terms(spec(tmp_path, up=49.0, down=51.0), study(), SIZES, driver())
    assert all(row["mismatch"] == pytest.approx(-2.0) for row in rows)


def test_random_term_by_hand(tmp_path):
    # sample sigma of 1, -1, 3, -3 % is 2.58 %, 1.29 uA of 50 uA, 3.87 fC at 3 sigma over 1 ns
    random = budget.random_terms(spec(tmp_path), study(), SIZES, driver())
    assert random["sigma_ua"] == pytest.approx(1.291, abs=0.001)
    assert random["three_sigma_fc"] == pytest.approx(3.873, abs=0.002)
    assert random["offset_fc"] == 0.6


def test_driver_without_a_point_fails(tmp_path):
    with pytest.raises(BenchError, match="no tracking error at ss 100 C 1.2 V"):
        budget.terms(spec(tmp_path), study(), SIZES, driver(skip="ss 100 C 1.2 V"))


@pytest.mark.parametrize("skip", [("pump", "ss_vdd_1.1"), ("deadzone", "ff_vdd_1.3")])
def test_missing_run_fails(tmp_path, skip):
    with pytest.raises(BenchError):
        budget.terms(spec(tmp_path, skip=skip), study(), SIZES, driver())


def test_study_without_the_chain_length_fails(tmp_path):
    with pytest.raises(BenchError, match="no chain of 10"):
        budget.terms(spec(tmp_path), dict(study(), pulses={"8": {}}), SIZES, driver())


def test_garbled_run_fails(tmp_path):
    root = spec(tmp_path)
    (root / "deadzone" / "tt_vdd_1.2" / "run.log").write_text("q0_fc = banana\n")
    with pytest.raises(BenchError):
        budget.terms(root, study(), SIZES, driver())


def test_main_fails_without_records(tmp_path, capsys):
    assert budget.main(["budget", str(tmp_path)]) == 1
    assert "budget:" in capsys.readouterr().out


def test_main_writes_the_table(tmp_path):
    (tmp_path / "pfd_cp").mkdir()
    (tmp_path / "pfd_cp" / "sizes.json").write_text(json.dumps(SIZES))
    (tmp_path / "pfd_cp" / "overlap.json").write_text(json.dumps(study()))
    (tmp_path / "pfd_cp" / "follower.json").write_text(json.dumps(driver()))
    root = spec(tmp_path)
    target = tmp_path / "signoff" / "pfd_cp" / "spec"
    target.parent.mkdir(parents=True)
    root.rename(target)
    assert budget.main(["budget", str(tmp_path)]) == 0
    assert "| tt 27 C 1.3 V | +2.000 | 1000 | +2.00 | +5.000 | +1.00 |" in \
        (tmp_path / "pfd_cp" / "budget.md").read_text()
