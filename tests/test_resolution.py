import math
from pathlib import Path

import numpy as np
import pytest

from osh import qlat, resolution, spice
from osh.measure import MeasureError
from osh.resolution import ResolutionError, Run

CASES = Path(__file__).parent / "cases" / "resolution"
TAU = 30e-12
INTERCEPT = -400e-12


def line(offsets, tau=TAU, intercept=INTERCEPT):
    return [intercept - tau * math.log(offset) for offset in offsets]


OFFSETS = [10.0 ** k * 1e-12 for k in range(0, -10, -1)]


def test_fit_finds_a_known_tau():
    tau, intercept, first, last = resolution.fit(OFFSETS, line(OFFSETS))
    assert tau == pytest.approx(TAU, rel=1e-9)
    assert intercept == pytest.approx(INTERCEPT, rel=1e-9)
    assert (first, last) == (0, len(OFFSETS) - 1)


@pytest.mark.parametrize("share", [1.151, 0.849])
def test_fit_window_ends_at_a_step_just_past_its_spread(share):
    times = line(OFFSETS)
    times[-1] = times[-2] + TAU * math.log(10) * share
    tau, _, first, last = resolution.fit(OFFSETS, times)
    assert (first, last) == (0, len(OFFSETS) - 2)
    assert tau == pytest.approx(TAU, rel=1e-9)


def test_fit_window_keeps_a_step_just_inside_its_spread():
    times = line(OFFSETS)
    times[-1] = times[-2] + TAU * math.log(10) * 0.86
    assert resolution.fit(OFFSETS, times)[3] == len(OFFSETS) - 1


def test_fit_needs_four_steps():
    times = line(OFFSETS[:4]) + [math.nan] * 6
    assert resolution.fit(OFFSETS, times) is None
    times = line(OFFSETS[:5]) + [math.nan] * 5
    assert resolution.fit(OFFSETS, times)[2:] == (0, 4)


def test_fit_skips_an_unsettled_run():
    times = line(OFFSETS)
    times[3] = math.nan
    tau, _, first, last = resolution.fit(OFFSETS, times)
    assert (first, last) == (4, 9)
    assert tau == pytest.approx(TAU, rel=1e-9)


def test_fit_of_a_flat_tail_is_not_exponential():
    assert resolution.fit(OFFSETS, [1e-9 + k * 0.99e-12 for k in range(10)]) is None
    assert resolution.fit(OFFSETS, [1e-9 + k * 1.01e-12 for k in range(10)]) is not None


@pytest.mark.parametrize("offsets, times", [([1e-12, 0.0], [1e-9, 2e-9]), ([1e-12, 1e-13], [1e-9])])
def test_fit_refuses_garbled_input(offsets, times):
    with pytest.raises(ResolutionError):
        resolution.fit(offsets, times)


def test_bisection_stops_at_its_step_count():
    balance = 12.345e-12
    asked = []

    def sample(offset):
        asked.append(offset)
        return Run(offset, "new" if offset > balance else "old")

    found, width, stuck = resolution.bisect(sample, -100e-12, 200e-12, 20)
    assert len(asked) == 20 and stuck is None
    assert width == pytest.approx(300e-12 / 2 ** 20)
    assert abs(found - balance) <= width


def test_bisection_stops_at_an_unresolved_run():
    def sample(offset):
        return Run(offset, "unresolved" if abs(offset) < 1e-12 else "new" if offset > 0 else "old")

    found, width, stuck = resolution.bisect(sample, -100e-12, 100e-12, 40)
    assert stuck.outcome == "unresolved" and abs(found) < 1e-12


def columns(*waves, step=1e-12):
    length = len(waves[0])
    return np.array([np.arange(length) * step, *waves], float)


def test_judge_reports_an_unsettled_run_and_gives_it_no_time():
    patterns = {"old": {"Q": 0, "M": 0}, "new": {"Q": 1, "M": 1}}
    run = resolution.judge(columns([0, 0.6, 0.6], [0, 0.6, 1.2]), ("Q", "M"), ("Q",), 1.2, 0.0, patterns)
    assert run.outcome == "unresolved" and run.unsettled == ("Q",) and math.isnan(run.resolved)


def test_judge_takes_the_last_node_to_settle_in_either_order():
    patterns = {"old": {"Q": 0, "M": 0}, "new": {"Q": 1, "M": 1}}
    early, late = [0, 1.2, 1.2, 1.2], [0, 0, 0.6, 1.2]
    for waves, nets in (((early, late), ("Q", "M")), ((late, early), ("M", "Q"))):
        run = resolution.judge(columns(*waves), nets, ("Q",), 1.2, 0.0, patterns)
        assert run.outcome == "new" and run.resolved == pytest.approx(3e-12)


def test_judge_names_a_state_that_is_neither():
    patterns = {"old": {"Q": 0, "M": 0}, "new": {"Q": 1, "M": 1}}
    run = resolution.judge(columns([0, 1.2], [0, 0]), ("Q", "M"), ("Q",), 1.2, 0.0, patterns)
    assert run.outcome == "neither"


def test_judge_refuses_a_run_with_a_missing_wave():
    with pytest.raises(MeasureError, match="2 nets"):
        resolution.judge(columns([0, 1.2]), ("Q", "M"), ("Q",), 1.2, 0.0, {})


def test_mtbf_of_a_known_case():
    # one side, window 1 ps at S = 0, tau 20 ps, S = 460.5 ps: exp(-23.03) = 1e-10, so the window is 1e-22 s
    sides = [("rising", 20e-12, math.log(1e-12) * 20e-12)]
    resolution_time = 20e-12 * math.log(1e10)
    per_second = resolution.rate(sides, 100e6, 10e6, resolution_time)
    assert per_second == pytest.approx(100e6 * 10e6 * 1e-22, rel=1e-9)
    assert resolution.mtbf_years(sides, 100e6, 10e6, resolution_time, 1) == pytest.approx(
        1 / 1e-7 / resolution.SECONDS_PER_YEAR, rel=1e-9)
    assert resolution.mtbf_years(sides, 100e6, 10e6, resolution_time, 24) == pytest.approx(
        1 / 1e-7 / resolution.SECONDS_PER_YEAR / 24, rel=1e-9)


def test_mtbf_splits_the_data_edges_between_two_edges():
    one = [("rising", 20e-12, -500e-12)]
    two = one + [("falling", 20e-12, -500e-12)]
    assert resolution.rate(two, 1e8, 1e7, 1e-9) == pytest.approx(resolution.rate(one, 1e8, 1e7, 1e-9))


def test_mtbf_needs_a_side():
    with pytest.raises(ResolutionError):
        resolution.rate([], 1e8, 1e7, 1e-9)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_tau_in_either_order(order):
    sides = {1: ("rising", 20e-12, 0.0), 2: ("falling", 25e-12, 0.0)}
    assert resolution.worst_tau([sides[k] for k in order]) == 25e-12


@pytest.mark.parametrize("worst, chosen", [
    ({(1, 1): 40e-12, (2, 2): 30e-12, (3, 3): 28.4e-12, (4, 4): 28e-12}, (3, 3)),
    ({(4, 4): 28e-12, (3, 3): 28.4e-12, (2, 2): 30e-12, (1, 1): 40e-12}, (3, 3)),
    ({(1, 1): 40e-12, (2, 2): 29.5e-12, (3, 3): 28.2e-12, (4, 4): 28e-12}, (3, 3)),
    ({(1, 1): 40e-12, (2, 2): 29.3e-12, (3, 3): 28.2e-12, (4, 4): 28e-12}, (2, 2)),
    ({(3, 3): 28e-12, (2, 4): 28e-12}, (2, 4)),
    ({(2, 4): 28e-12, (3, 3): 28e-12}, (2, 4)),
    ({(3, 3): 28e-12, (2, 4): 29.41e-12}, (3, 3)),
])
def test_choice_is_the_least_width_within_five_percent(worst, chosen):
    assert resolution.choose(worst) == chosen


@pytest.mark.parametrize("taus, worst", [
    ((30e-12, 50e-12), 50e-12),
    ((50e-12, 30e-12), 50e-12),
    ((30e-12, math.nan), math.nan),
    ((math.nan, 30e-12), math.nan),
])
def test_a_candidate_needs_a_fit_at_every_corner(taus, worst):
    assert resolution.worst_over(taus) == pytest.approx(worst, nan_ok=True)


def test_choice_needs_a_candidate():
    with pytest.raises(ResolutionError):
        resolution.choose({})


def pushout(setup, nominal=200e-12):
    def sample(offset):
        return math.nan if offset < setup - 50e-12 else nominal * (1.3 if offset < setup else 1.0)
    return sample


def test_setup_search_stops_within_its_resolution():
    found, nominal = resolution.setup_search(pushout(123.4e-12), 400e-12, 12)
    assert nominal == 200e-12
    assert 123.4e-12 <= found <= 123.4e-12 + 400e-12 / 2 ** 12


def test_setup_search_counts_a_pushout_just_past_its_limit_as_late():
    def sample(offset):
        return 200e-12 * (1 + resolution.PUSHOUT + 1e-6) if offset < 100e-12 else 200e-12
    found, _ = resolution.setup_search(sample, 400e-12, 12)
    assert 100e-12 <= found <= 100e-12 + 400e-12 / 2 ** 12


def test_setup_search_fails_when_the_reference_misses():
    with pytest.raises(ResolutionError):
        resolution.setup_search(lambda offset: math.nan, 400e-12)


@pytest.mark.parametrize("order", [("rising", "falling"), ("falling", "rising")])
def test_setup_takes_the_larger_edge_in_either_order(order):
    values = dict(zip(order, (80e-12, 120e-12)))
    results = {("setup", "qdff", "tt", edge): {"setup": value, "clock_to_q": 1e-10} for edge, value in values.items()}
    assert resolution._setup_of(results, "qdff", "tt") == 120e-12


def test_stimulus_refuses_a_data_edge_outside_the_open_phase():
    bench = resolution.Bench("resolver", "resolver.sp", ("Q",), (), 0.5e-9, 1.5e-9, 3.5e-9)
    with pytest.raises(ResolutionError, match="outside the open phase"):
        resolution.stimulus(bench, 1.2, 0, 460e-12, 3.5e-9, ("Q",))
    assert "VD D VSS" in resolution.stimulus(bench, 1.2, 0, 400e-12, 3.5e-9, ("Q",))


def test_stimulus_keeps_every_digit_of_the_offset():
    bench = resolution.Bench("resolver", "resolver.sp", ("Q",), (), 0.5e-9, 1.5e-9, 3.5e-9)
    first = resolution.stimulus(bench, 1.2, 0, 10e-12, 3.5e-9, ("Q",))
    second = resolution.stimulus(bench, 1.2, 0, 10e-12 + 1e-21, 3.5e-9, ("Q",))
    assert first != second


def test_resolver_netlist_refuses_an_unknown_device():
    with pytest.raises(ResolutionError, match="no device MP99"):
        resolution.resolver_netlist({"MP99": "1u"})


def test_candidate_widths_reach_the_netlist():
    text = resolution.resolver_netlist(resolution.candidate(2, 4))
    assert "XMP1 MB M VDD VDD sg13_lv_pmos m=1 w=2240n" in text
    assert "XMN3 M MB net2 VSS sg13_lv_nmos m=1 w=1480n" in text
    assert "XMN2 net2 CLKP VSS VSS sg13_lv_nmos m=1 w=2960n" in text


def test_the_cdl_holds_a_candidate():
    assert resolution.cdl_candidate() in resolution.CANDIDATES


def test_qdff_storage_names_every_node_of_both_latches():
    names = qlat.qdff_storage("XDUT")
    assert len(names) == 84 == len(set(names))
    assert "XDUT.XCORE.XMASTER.XT1.X1" in names and "XDUT.XCORE.XSLAVE.X6_6" in names


def test_a_missing_deck_fails(tmp_path):
    bench = resolution.Bench("resolver", "absent.sp", ("Q",), (), 0.5e-9, 1.5e-9, 3.5e-9)
    with pytest.raises(ResolutionError, match="no such file"):
        resolution.Resolution(bench, spice.corner("tt"), 0, tmp_path, tmp_path)


def test_a_garbled_deck_fails(tmp_path):
    (tmp_path / "garbled.sp").write_text((CASES / "garbled.sp").read_text())
    bench = resolution.Bench("resolver", "garbled.sp", ("Q",), (), 0.5e-9, 1.5e-9, 3.5e-9, ".subckt empty A\n.ends\n")
    bench_run = resolution.Resolution(bench, spice.corner("tt"), 0, tmp_path / "run", tmp_path)
    with pytest.raises(spice.SpiceError):
        bench_run.simulate(100e-12, 2e-9)


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    bench = resolution.Bench("resolver", "resolver.sp", ("Q",), (), 0.5e-9, 1.5e-9, 3.5e-9, "")
    bench_run = resolution.Resolution(bench, spice.corner("tt"), 0, tmp_path / "run")
    with pytest.raises(RuntimeError, match="not under PDK_ROOT"):
        bench_run.simulate(100e-12, 2e-9)


def synthetic(tau_of):
    """Results of every job, each side's runs on a line of the given tau."""
    results = {}
    for key, _ in resolution.jobs(spice.corners()):
        kind, device, corner = key[:3]
        tau = tau_of(device, corner)
        if kind == "setup":
            results[key] = {"setup": 150e-12 if device == "qdff" else 60e-12, "clock_to_q": 300e-12}
        elif kind == "growth":
            results[key] = {"tau": tau * 1.05, "level": 0.6, "width": 1e-12, "times": [1e-10, 2e-10]}
        else:
            decades = resolution.QDFF_DECADES if device == "qdff" else resolution.DECADES
            offsets = [10.0 ** k * 1e-12 for k in decades]
            sides = {side: {"runs": [Run(offset, side, time, {"Q": time}) for offset, time in zip(offsets, line(offsets, tau))]}
                     for side in ("new", "old")}
            results[key] = {"balance": 1e-11, "width": 1e-23, "stuck": None, "sides": sides, "nominal": 400e-12, "count": 60}
    return results


def taus(device, corner):
    if device in ("dfrbp", "qdff"):
        base = 65e-12 if device == "dfrbp" else 300e-12
    else:
        pair, clock = map(int, device.removeprefix("resolver").split("-"))
        base = 40e-12 - 4e-12 * pair - 0.5e-12 * clock
    return base * (1.8 if corner == "ss" else 1.0)


def test_report_of_synthetic_results():
    text = resolution.report({"commit": "0123456789ab", "command": "make resolution", "results": synthetic(taus)})
    assert "at commit 0123456789ab" in text
    assert "The candidate of least width whose worst tau lies within 5% of the least is resolver4-8." in text
    assert "Every device that has a fit agrees within the bound. 16 of 16 pairs were compared." in text
    assert "Worked by hand for the bank at ss" in text
    assert "failed" not in text


def test_report_lists_a_failed_run():
    results = synthetic(taus)
    results[("growth", "dfrbp", "tt")] = ResolutionError("ngspice failed")
    text = resolution.report({"commit": "0123456789ab", "command": "make resolution", "results": results})
    assert "- growth dfrbp tt: ngspice failed" in text


def test_main_fails_when_a_run_failed(tmp_path):
    import pickle
    results = synthetic(taus)
    results[("growth", "dfrbp", "tt")] = ResolutionError("ngspice failed")
    saved = tmp_path / "results.pickle"
    saved.write_bytes(pickle.dumps({"commit": "0123456789ab", "command": "make resolution", "results": results}))
    written = tmp_path / "resolution.rst"
    assert resolution.main(["--report-only", "--results", str(saved), "--report", str(written)]) == 1
    assert "- growth dfrbp tt: ngspice failed" in written.read_text()


def test_main_fails_without_saved_runs(tmp_path):
    written = tmp_path / "resolution.rst"
    assert resolution.main(["--report-only", "--results", str(tmp_path / "absent.pickle"), "--report", str(written)]) == 1
    assert not written.exists()


