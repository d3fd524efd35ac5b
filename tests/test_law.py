import pytest

from lsp.law import DEVICES, POINTS, RUN_STATE, LawError, law_figures, leak_figures

VDD = 1.2
RUN_LEVELS = {"low": 0.001, "high": 1.19}


def write_row(path, values, end=None, stop=1e-3):
    # a short transient: the same values at its start and end, unless end changes some
    names = list(values)
    last = dict(values, **(end or {}))
    path.write_text(" time " + " ".join(names) + "\n"
                    + " 0.0 " + " ".join(f"{values[name]:.10e}" for name in names) + "\n"
                    + f" {stop:.6e} " + " ".join(f"{last[name]:.10e}" for name in names) + "\n")


def write_law(folder, ratio_n, ratio_p=None, state=None, end=None):
    # two periods at 35 nA per MHz
    for label, iref in POINTS:
        values = {"iref": iref, "n_current": ratio_n(iref) * iref,
                  "p_current": (ratio_p or ratio_n)(iref) * iref}
        for name, level, _ in RUN_STATE:
            values[name] = RUN_LEVELS[level]
        values.update(state or {})
        write_row(folder / f"law_{label}.txt", values, end, stop=2 * 35e-15 / iref)


def test_flat_law_reads_back_its_ratio(tmp_path):
    write_law(tmp_path, lambda iref: 30.0, lambda iref: 15.0)
    figures, misses, failures = law_figures(tmp_path, VDD)
    assert failures == [] and misses == []
    assert figures["run_state_misses"] == 0
    assert figures["starve_n_35n"] == pytest.approx(30.0)
    assert figures["starve_p_260n"] == pytest.approx(15.0)
    assert figures["starve_n_spread_pct"] == pytest.approx(0.0, abs=1e-9)


def test_spread_is_the_same_whichever_end_is_high(tmp_path):
    # 40 at 1.2 nA falling to 20 at 260 nA, then the mirror image
    falling = {iref: 40.0 - 20.0 * index / 5 for index, (_, iref) in enumerate(POINTS)}
    rising = {iref: 20.0 + 20.0 * index / 5 for index, (_, iref) in enumerate(POINTS)}
    for law in (falling, rising):
        write_law(tmp_path, law.get)
        figures, misses, failures = law_figures(tmp_path, VDD)
        assert failures == []
        assert figures["starve_n_spread_pct"] == pytest.approx(100.0)
    assert figures["starve_n_1n2"] == pytest.approx(20.0)


def test_swapped_sign_of_a_current_fails(tmp_path):
    write_law(tmp_path, lambda iref: -30.0, lambda iref: 15.0)
    figures, misses, failures = law_figures(tmp_path, VDD)
    assert len(failures) == len(POINTS)
    assert "sign" in failures[0]
    assert "starve_n_spread_pct" not in figures


def test_latch_out_of_its_run_state_fails(tmp_path):
    write_law(tmp_path, lambda iref: 30.0, state={"v(aid)": 0.6})
    figures, misses, failures = law_figures(tmp_path, VDD)
    assert failures == [] and len(misses) == len(POINTS)
    assert "v(aid)" in misses[0] and "run state" in misses[0]
    assert figures["run_state_misses"] == len(POINTS)
    assert not any(name.startswith("starve") for name in figures)


def test_latch_leaving_its_run_state_by_the_end_fails(tmp_path):
    write_law(tmp_path, lambda iref: 30.0, end={"v(xstart.cs)": 0.1})
    figures, misses, failures = law_figures(tmp_path, VDD)
    assert len(misses) == len(POINTS) and "v(xstart.cs)" in misses[0]
    assert "starve_n_1n2" not in figures and "starve_n_spread_pct" not in figures


def test_transient_cut_short_fails(tmp_path):
    write_law(tmp_path, lambda iref: 30.0)
    values = {"iref": 1.2e-9, "n_current": 36e-9, "p_current": 36e-9}
    values.update({name: RUN_LEVELS[level] for name, level, _ in RUN_STATE})
    write_row(tmp_path / "law_1n2.txt", values, stop=0.3e-6)
    _, misses, failures = law_figures(tmp_path, VDD)
    assert len(failures) == 1 and "before" in failures[0]


def test_single_operating_point_is_refused(tmp_path):
    write_law(tmp_path, lambda iref: 30.0)
    path = tmp_path / "law_35n.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    _, misses, failures = law_figures(tmp_path, VDD)
    assert len(failures) == 1 and "transient" in failures[0]


# the release timer keeps the latches' margin, the aid timer only has to stay above its trigger
@pytest.mark.parametrize("node, inside, outside", [("v(xstart.cs)", 1.09, 1.07), ("v(xstart.ca)", 0.95, 0.85)])
def test_timer_node_is_judged_against_its_margin(tmp_path, node, inside, outside):
    write_law(tmp_path, lambda iref: 30.0, end={node: inside})
    _, misses, failures = law_figures(tmp_path, VDD)
    assert failures == [] and misses == []
    write_law(tmp_path, lambda iref: 30.0, end={node: outside})
    _, misses, failures = law_figures(tmp_path, VDD)
    assert len(misses) == len(POINTS) and node in misses[0]


def test_wrong_reference_current_in_a_file_fails(tmp_path):
    write_law(tmp_path, lambda iref: 30.0)
    values = {"iref": 2.4e-9, "n_current": 72e-9, "p_current": 72e-9}
    values.update({name: RUN_LEVELS[level] for name, level, _ in RUN_STATE})
    write_row(tmp_path / "law_1n2.txt", values)
    _, misses, failures = law_figures(tmp_path, VDD)
    assert len(failures) == 1 and "1n2" in failures[0]


def test_missing_and_garbled_points_fail(tmp_path):
    write_law(tmp_path, lambda iref: 30.0)
    (tmp_path / "law_3n.txt").unlink()
    (tmp_path / "law_100n.txt").write_text(" time iref n_current\n 0 x 3\n 1e-6 1 3\n")
    figures, misses, failures = law_figures(tmp_path, VDD)
    assert len(failures) == 2
    assert "starve_n_spread_pct" not in figures and "run_state_misses" not in figures


def write_leak(path, off_share, rst=0.001):
    values = {}
    for index, device in enumerate(DEVICES):
        values[f"{device}_on"] = (index + 1) * 1e-9
        values[f"{device}_off"] = off_share.get(device, 0.01) * (index + 1) * 1e-9
    values.update({"steal_vbn": 1e-12, "steal_vbp": 2e-12, "v(rstr)": rst})
    write_row(path, values)


def test_worst_leak_is_found_in_either_order(tmp_path):
    path = tmp_path / "leak.txt"
    for first, second in (("c1", "paid"), ("paid", "c1")):
        write_leak(path, {first: 0.08, second: 0.03})
        figures, failures = leak_figures(path, VDD)
        assert failures == []
        assert figures["leak_pct"] == pytest.approx(8.0)
        assert figures[f"leak_{first}_pct"] == pytest.approx(8.0)
        assert figures[f"leak_{second}_pct"] == pytest.approx(3.0)


def test_steal_is_against_the_line_diode(tmp_path):
    path = tmp_path / "leak.txt"
    write_leak(path, {})
    figures, _ = leak_figures(path, VDD)
    diode = DEVICES.index("diode") + 1
    assert figures["steal_vbn_pct"] == pytest.approx(100 * 1e-12 / (diode * 1e-9))


def test_leak_without_on_current_gives_no_worst(tmp_path):
    path = tmp_path / "leak.txt"
    write_leak(path, {})
    text = path.read_text().splitlines()
    names = text[0].split()
    values = text[1].split()
    values[names.index("diode_on")] = "-1.0e-09"
    path.write_text("\n".join([text[0], " " + " ".join(values), text[2]]) + "\n")
    figures, failures = leak_figures(path, VDD)
    assert "leak_pct" not in figures
    assert "diode" in failures[0]


def test_off_current_below_resolution_reads_zero_and_a_negative_one_fails(tmp_path):
    path = tmp_path / "leak.txt"
    write_leak(path, {"c1": -4e-14 / 1e-9})
    figures, failures = leak_figures(path, VDD)
    assert failures == [] and figures["leak_c1_pct"] == 0.0
    write_leak(path, {"c1": -1e-10 / 1e-9})
    figures, failures = leak_figures(path, VDD)
    assert "leak_pct" not in figures and "c1" in failures[0] and "negative" in failures[0]


def test_leak_run_with_rst_high_fails(tmp_path):
    path = tmp_path / "leak.txt"
    write_leak(path, {}, rst=1.1)
    with pytest.raises(LawError, match="RST"):
        leak_figures(path, VDD)


def test_missing_or_short_leak_file_fails(tmp_path):
    with pytest.raises(LawError):
        leak_figures(tmp_path / "leak.txt", VDD)
    (tmp_path / "leak.txt").write_text(" time c1_on c1_off\n 0 1e-9 1e-12\n 1e-7 1e-9 1e-12\n")
    with pytest.raises(LawError, match="c2_on"):
        leak_figures(tmp_path / "leak.txt", VDD)

