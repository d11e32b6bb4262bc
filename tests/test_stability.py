import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stability  # noqa: E402
import stability_figures  # noqa: E402
from ilmrefbuffer.measure import MeasureError  # noqa: E402
from ilmrefbuffer.ngspice import SimulationError  # noqa: E402

NAMES = ["v(v-sweep)", "v(xv.out)", "v(n.xv.xdut.xm1.nsg13_hv_nmos#di)", "i(v.xv.vbreakb)"]


def raw(points):
    lines = ["Title: ilmrefbuffer stability", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
              for k, name in enumerate(NAMES)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


SWEEP = [(10e-6 * (k + 1), 1.6 - 0.01 * k, 0.5, -10e-6 * (k + 1)) for k in range(4)]


def write(tmp_path, text):
    path = tmp_path / "sweep.raw"
    path.write_text(text)
    return path


# SWEEP POINTS
def test_sweep_points_are_read_by_index(tmp_path):
    points = stability.read_sweep(write(tmp_path, raw(SWEEP)), [0, 2])
    assert sorted(points) == [0, 2]
    assert points[2]["v(v-sweep)"] == pytest.approx(30e-6)
    assert points[2]["v(xv.out)"] == pytest.approx(1.58)
    assert points[0]["i(v.xv.vbreakb)"] == pytest.approx(-10e-6)


def test_sweep_point_beyond_the_end_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="4 points"):
        stability.read_sweep(write(tmp_path, raw(SWEEP)), [4])


def test_truncated_sweep_is_refused(tmp_path):
    text = raw(SWEEP).replace("No. Points: 4", "No. Points: 5")
    with pytest.raises(SimulationError, match="ends before point 4"):
        stability.read_sweep(write(tmp_path, text), [4])


def test_garbled_sweep_is_refused(tmp_path):
    text = raw(SWEEP).replace(f"{1.59:.15e}", "1.59x")
    with pytest.raises(SimulationError, match="unreadable"):
        stability.read_sweep(write(tmp_path, text), [1])


def test_missing_sweep_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        stability.read_sweep(tmp_path / "none.raw", [0])


def test_nodesets_keep_circuit_nodes_alone():
    point = dict(zip(NAMES, SWEEP[1]))
    assert stability.nodesets(point) == ".nodeset v(xv.out)=1.59\n"


# SWEEP GRID
def test_current_sweep_holds_every_current_of_its_direction():
    plan = stability.groups(3.3, "all")
    for sweep, index, cases in plan:
        assert sweep.value(index) == pytest.approx(cases[0].current if cases[0].loop == 2 else
                                                   stability_figures.tap(cases[0].level, 3.3), abs=1e-12)


def test_each_sweep_stays_on_one_side_of_the_dead_zone():
    for sweep, _, cases in stability.groups(3.0, "all"):
        if cases[0].loop == 2:
            assert sweep.start * sweep.value(sweep.points - 1) > 0


def test_ten_microamp_selection_sources_from_one_point():
    plan = stability.groups(3.6, "a2_10u")
    assert {sweep.points for sweep, _, cases in plan if cases[0].current > 0} == {1}
    assert {sweep.start for sweep, _, cases in plan if cases[0].current < 0} == {-1.5e-3}
    assert sum(len(cases) for _, _, cases in plan) == 36


# CASE SETS
def test_whole_case_set():
    cases = stability_figures.expected_cases("all")
    assert len(cases) == 3 * 17 + 3 * 6 * 6
    assert {level for loop, level, _, _ in cases if loop == 2} == {1, 3, 4}
    assert stability_figures.key(2, 4, 16, -1.5e-3) in cases


def test_ten_microamp_case_set():
    cases = stability_figures.expected_cases("a2_10u")
    assert len(cases) == 3 * 2 * 6
    assert {abs(current) for *_, current in cases} == {10e-6}


def test_plan_matches_the_expected_cases():
    for selection in stability_figures.SELECTIONS:
        planned = [stability_figures.key(case.loop, case.level, case.columns, case.current)
                   for _, _, cases in stability.groups(3.3, selection) for case in cases]
        assert len(planned) == len(set(planned))
        assert set(planned) == stability_figures.expected_cases(selection)


def test_unknown_selection_is_refused(monkeypatch):
    monkeypatch.setenv("STABILITY_CASES", "a2_1u")
    with pytest.raises(MeasureError, match="a2_1u"):
        stability_figures.selected()


# MISMATCH SEEDS
def sample(run, corner, seed, cases):
    folder = run / "spec" / "stability" / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    lines = ["loop,level,tap_v,columns,a2_current_a,dc_gain,ugf_hz,pm_deg"]
    lines += [f"2,{level},1.65,{columns},{current},6.4,2e5,{pm}" for level, columns, current, pm in cases]
    (folder / "stability_cases.csv").write_text("\n".join(lines) + "\n")


def test_seed_rows_name_level_and_direction(tmp_path):
    sample(tmp_path, "tt", 2, [(4, 16, 1e-05, 31.7), (3, 0, -1e-05, 60.0)])
    sample(tmp_path, "tt", 1, [(1, 4, -1e-05, 55.0)])
    rows = stability_figures.seed_rows(tmp_path, "tt", 2)
    assert rows == [(1, "tt", "0.3 V", "sink", 4, 55.0), (2, "tt", "VDD/2", "source", 16, 31.7),
                    (2, "tt", "VDD-0.3 V", "sink", 0, 60.0)]


def test_seed_that_did_not_finish_is_refused(tmp_path):
    sample(tmp_path, "tt", 1, [(1, 4, -1e-05, 55.0)])
    (tmp_path / "spec" / "stability" / "tt_sample_2").mkdir()
    with pytest.raises(MeasureError, match="seed 2 did not finish"):
        stability_figures.seed_rows(tmp_path, "tt", 2)


def test_missing_seeds_are_refused(tmp_path):
    sample(tmp_path, "tt", 1, [(1, 4, -1e-05, 55.0)])
    with pytest.raises(MeasureError, match="1 of 2 samples"):
        stability_figures.seed_rows(tmp_path, "tt", 2)
