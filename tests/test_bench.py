# ----------------------------------------------------------------------
# test_bench.py  trim search and corner handling of the benches
# ----------------------------------------------------------------------
import numpy as np
import pytest

from measure import bench, response
from measure.wrdata import MeasurementError


def counted(edges):
    calls = []

    def edge_of(code):
        calls.append(code)
        return edges[code]
    return edge_of, calls


@pytest.mark.parametrize("start", [3.0e6, 3.3e6, 3.62e6, 3.9e6, 4.5e6])
def test_search_finds_the_nearest_code_within_six_runs(start):
    edges = start * 1.034 ** np.arange(16)
    edge_of, calls = counted(edges)
    code, found = bench.search_code(edge_of)
    assert code == response.nearest_code(edges, bench.TARGET_EDGE_HZ)
    assert len(calls) == len(set(calls)) <= 6
    assert found[code] == edges[code]


def test_search_on_uneven_steps():
    edges = np.array([3.0, 3.2, 3.5, 3.9, 4.0, 4.35, 4.4, 4.6, 4.7, 4.8, 5.0, 5.1, 5.2, 5.3, 5.4, 5.5]) * 1e6
    edge_of, _ = counted(edges)
    assert bench.search_code(edge_of)[0] == 5
    edges[4] = 4.15e6
    edge_of, _ = counted(edges)
    assert bench.search_code(edge_of)[0] == 4


def test_search_refuses_a_falling_edge():
    edges = 3.5e6 * 1.034 ** np.arange(16)
    edge_of, _ = counted(edges[::-1])
    with pytest.raises(MeasurementError):
        bench.search_code(edge_of)


@pytest.mark.parametrize("start", [3.0e6, 3.3e6, 3.62e6, 3.9e6, 4.5e6, 5.2e6])
@pytest.mark.parametrize("step", [1.034, 1.030, 1.038])
def test_walk_finds_the_nearest_code(start, step):
    edges = start * step ** np.arange(16)
    edge_of, calls = counted(edges)
    code, found = bench.walk_code(edge_of, 8, edges[8])
    assert code == response.nearest_code(edges, bench.TARGET_EDGE_HZ)
    assert 8 not in calls and len(calls) == len(set(calls))
    assert found[code] == edges[code]


def test_walk_costs_two_runs_on_even_steps():
    edges = 3.7e6 * 1.034 ** np.arange(16)
    edge_of, calls = counted(edges)
    code, _ = bench.walk_code(edge_of, 8, edges[8])
    assert code == 4 and len(calls) <= 2


def test_walk_from_a_bad_guess_walks_to_the_bracket():
    # steps twice the assumed size, so the guess overshoots by four codes
    edges = 3.2e6 * 1.07 ** np.arange(16)
    edge_of, _ = counted(edges)
    assert bench.walk_code(edge_of, 8, edges[8])[0] == response.nearest_code(edges, bench.TARGET_EDGE_HZ)
    edges = 5.5e6 * 1.07 ** np.arange(16)
    edge_of, _ = counted(edges)
    assert bench.walk_code(edge_of, 8, edges[8])[0] == 0


def test_walk_refuses_a_falling_edge():
    edges = 3.9e6 * 1.034 ** np.arange(16)[::-1]
    edge_of, _ = counted(edges)
    with pytest.raises(MeasurementError):
        bench.walk_code(edge_of, 8, edges[8])


HEADER = """* slow
.lib /models/cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.08
"""


def corner_environment(tmp_path, header=HEADER):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {
        "SIGNOFF_CORNER": "slow", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40",
    }


def test_trim_conditions_replace_the_corner(tmp_path):
    corner = bench.Corner(corner_environment(tmp_path))
    text = corner.models(27.0, 1.2)
    assert ".temp 27" in text and ".param vdd=1.2" in text
    assert "-40" not in text and "1.08" not in text
    assert "mos_ss" in text


def test_corner_without_environment_or_lines_fails(tmp_path):
    environment = corner_environment(tmp_path)
    del environment["SIGNOFF_HEADER"]
    with pytest.raises(MeasurementError):
        bench.Corner(environment)
    corner = bench.Corner(corner_environment(tmp_path, "* no temperature\n.param vdd=1.08\n"))
    with pytest.raises(MeasurementError):
        corner.models(27.0, 1.2)
    environment = corner_environment(tmp_path)
    environment["SIGNOFF_VDD"] = "one volt"
    with pytest.raises(MeasurementError):
        bench.Corner(environment)


def test_figure_must_be_finite(capsys):
    bench.print_figure("edge_mhz", 4.2)
    assert capsys.readouterr().out == "edge_mhz = 4.2\n"
    with pytest.raises(MeasurementError):
        bench.print_figure("edge_mhz", float("nan"))


def test_failed_bench_exits_one(capsys):
    def failing():
        raise MeasurementError("no ac.txt")
    assert bench.main(failing, "ac") == 1
    assert "ac bench failed: no ac.txt" in capsys.readouterr().err
    assert bench.main(lambda: 0, "ac") == 0


def power_up_runs(monkeypatch, failures):
    """Stand-in for ngspice.run: each deck's step limit, and a settled table once failures are spent."""
    steps = []

    def run(deck, folder, name, outputs):
        steps.append(deck.split(" uic")[0].split()[-1])
        if failures:
            raise MeasurementError("ngspice run settle failed:\n" + failures.pop(0))
        (folder / "settled.txt").write_text("time vtune\n5e-05 0.458\n")
        return {}
    monkeypatch.setattr(bench.ngspice, "run", run)
    return steps


def test_power_up_retries_a_time_step_stop_with_finer_steps(tmp_path, monkeypatch):
    deck = "* power-up\n" + bench.SETTLE_BODY + ".end\n"
    steps = power_up_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 3.03e-06"])
    nodeset = bench.powered_up_nodeset(deck, tmp_path)
    assert steps == [bench.SETTLE_STEP, bench.SETTLE_FINE_STEP]
    assert "v(vtune)=0.458" in nodeset


def test_power_up_raises_other_errors_and_a_second_stop(tmp_path, monkeypatch):
    deck = "* power-up\n" + bench.SETTLE_BODY + ".end\n"
    power_up_runs(monkeypatch, ["Error: no such vector adcn"])
    with pytest.raises(MeasurementError):
        bench.powered_up_nodeset(deck, tmp_path)
    steps = power_up_runs(monkeypatch, ["Timestep too small", "Timestep too small"])
    with pytest.raises(MeasurementError):
        bench.powered_up_nodeset(deck, tmp_path)
    assert steps == [bench.SETTLE_STEP, bench.SETTLE_FINE_STEP]
