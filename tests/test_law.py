import pytest

from lsp.law import (DEVICES, OFF_DEVICES, POINTS, RUN_STATE, LawError, floor_pct, law_figures, leak_figures,
                     off_figures, removed_figures)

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
        values.update({"v(vbnr)": 0.3, "v(vbna)": 0.3, "v(vbpr)": 0.9, "v(vbpa)": 0.9})
        values.update(state or {})
        write_row(folder / f"law_{label}.txt", values, end, stop=2 * 35e-15 / iref)


def test_flat_law_reads_back_its_ratio(tmp_path):
    write_law(tmp_path, lambda iref: 30.0, lambda iref: 15.0)
    figures, misses, failures = law_figures(tmp_path, VDD)
    assert failures == [] and misses == []
    assert figures["run_state_misses"] == 0
    assert figures["starve_n_30n"] == pytest.approx(30.0)
    assert figures["starve_p_high"] == pytest.approx(15.0)
    assert figures["starve_n_spread_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["floor_pct"] == pytest.approx(0.0, abs=1e-9)


def test_spread_is_the_same_whichever_end_is_high(tmp_path):
    # 40 at IREF_LOW falling to 20 at IREF_HIGH, then the mirror image
    last = len(POINTS) - 1
    falling = {iref: 40.0 - 20.0 * index / last for index, (_, iref) in enumerate(POINTS)}
    rising = {iref: 20.0 + 20.0 * index / last for index, (_, iref) in enumerate(POINTS)}
    for law in (falling, rising):
        write_law(tmp_path, law.get)
        figures, misses, failures = law_figures(tmp_path, VDD)
        assert failures == []
        assert figures["starve_n_spread_pct"] == pytest.approx(100.0)
    assert figures["starve_n_low"] == pytest.approx(20.0)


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
    assert "starve_n_low" not in figures and "starve_n_spread_pct" not in figures


def test_transient_cut_short_fails(tmp_path):
    write_law(tmp_path, lambda iref: 30.0)
    values = {"iref": 0.27e-9, "n_current": 8.1e-9, "p_current": 8.1e-9}
    values.update({name: RUN_LEVELS[level] for name, level, _ in RUN_STATE})
    write_row(tmp_path / "law_low.txt", values, stop=0.3e-6)
    _, misses, failures = law_figures(tmp_path, VDD)
    assert len(failures) == 1 and "before" in failures[0]


def test_single_operating_point_is_refused(tmp_path):
    write_law(tmp_path, lambda iref: 30.0)
    path = tmp_path / "law_30n.txt"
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
    write_row(tmp_path / "law_low.txt", values)
    _, misses, failures = law_figures(tmp_path, VDD)
    assert len(failures) == 1 and "low" in failures[0]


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
    values["v(rstr)"] = rst
    write_row(path, values)


def test_worst_leak_is_found_in_either_order(tmp_path):
    path = tmp_path / "leak.txt"
    for first, second in (("c1", "paid"), ("paid", "c1")):
        write_leak(path, {first: 0.08, second: 0.03})
        figures, failures = leak_figures(path, VDD)
        assert failures == []
        assert figures["stack_leak_pct"] == pytest.approx(8.0)
        assert figures[f"leak_{first}_pct"] == pytest.approx(8.0)
        assert figures[f"leak_{second}_pct"] == pytest.approx(3.0)


def test_leak_without_on_current_gives_no_worst(tmp_path):
    path = tmp_path / "leak.txt"
    write_leak(path, {})
    text = path.read_text().splitlines()
    names = text[0].split()
    values = text[1].split()
    values[names.index("diode_on")] = "-1.0e-09"
    path.write_text("\n".join([text[0], " " + " ".join(values), text[2]]) + "\n")
    figures, failures = leak_figures(path, VDD)
    assert "stack_leak_pct" not in figures
    assert "diode" in failures[0]


def test_off_current_below_resolution_reads_zero_and_a_negative_one_fails(tmp_path):
    path = tmp_path / "leak.txt"
    write_leak(path, {"c1": -4e-14 / 1e-9})
    figures, failures = leak_figures(path, VDD)
    assert failures == [] and figures["leak_c1_pct"] == 0.0
    write_leak(path, {"c1": -1e-10 / 1e-9})
    figures, failures = leak_figures(path, VDD)
    assert "stack_leak_pct" not in figures and "c1" in failures[0] and "negative" in failures[0]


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



def test_floor_is_the_worse_half_in_either_order(tmp_path):
    # n 10% high at IREF_LOW and p 4% low, then the halves swapped
    for low_n, low_p in ((33.0, 28.8), (28.8, 33.0)):
        figures = {"starve_n_low": low_n, "starve_n_30n": 30.0, "starve_p_low": low_p, "starve_p_30n": 30.0}
        assert floor_pct(figures) == pytest.approx(10.0)
    assert floor_pct({"starve_n_low": 30.0, "starve_n_30n": 30.0, "starve_p_low": 30.0}) is None


def test_floor_from_a_law_with_a_low_end_rise(tmp_path):
    # a leak of 2 nA at every point doubles the ratio at IREF_LOW only in part
    write_law(tmp_path, lambda iref: 30.0 + 2e-9 / iref, lambda iref: 30.0)
    figures, misses, failures = law_figures(tmp_path, VDD)
    assert failures == [] and misses == []
    expected = 100 * ((30.0 + 2e-9 / 0.27e-9) / (30.0 + 2e-9 / 30e-9) - 1)
    assert figures["floor_pct"] == pytest.approx(expected)
    assert 20 < figures["floor_pct"] < 30


def test_floor_needs_both_points(tmp_path):
    write_law(tmp_path, lambda iref: 30.0)
    (tmp_path / "law_30n.txt").unlink()
    figures, _, failures = law_figures(tmp_path, VDD)
    assert "floor_pct" not in figures and "30n" in failures[0]


def write_off(path, currents, idac=1e-9, p_branch=0.5e-9, aid=0.001):
    values = {"idac_branch": idac, "p_branch": p_branch}
    values.update({name: currents.get(name, 1e-13) for name, _ in OFF_DEVICES})
    values["v(aid)"] = aid
    write_row(path, values)


def test_off_device_is_taken_over_its_own_branch(tmp_path):
    path = tmp_path / "off.txt"
    write_off(path, {"xpaid": 5e-12, "mpsw4": 5e-12})
    figures, failures = off_figures(path, VDD)
    assert failures == []
    assert figures["off_xpaid_pct"] == pytest.approx(1.0)
    assert figures["off_mpsw4_pct"] == pytest.approx(0.5)
    assert figures["off_pct"] == pytest.approx(1.0)


def test_worst_off_device_in_either_order(tmp_path):
    path = tmp_path / "off.txt"
    for first, second in (("mnstart1", "mpaidout"), ("mpaidout", "mnstart1")):
        write_off(path, {first: 30e-12, second: 10e-12})
        figures, failures = off_figures(path, VDD)
        assert failures == [] and figures["off_pct"] == pytest.approx(3.0)
        assert figures[f"off_{second}_pct"] == pytest.approx(1.0)


def test_off_run_with_aid_high_or_a_missing_device_fails(tmp_path):
    path = tmp_path / "off.txt"
    write_off(path, {}, aid=1.1)
    with pytest.raises(LawError, match="AID"):
        off_figures(path, VDD)
    path.write_text(" time idac_branch p_branch mnstart1 v(aid)\n 0 1e-9 1e-9 1e-13 0\n 1e-7 1e-9 1e-9 1e-13 0\n")
    with pytest.raises(LawError, match="mpstart"):
        off_figures(path, VDD)
    write_off(path, {}, p_branch=0.0)
    figures, failures = off_figures(path, VDD)
    assert "off_pct" not in figures and "p_branch" in failures[0]


def test_removed_point_reads_nanoamps_and_rejects_a_wrong_file(tmp_path):
    path = tmp_path / "law_removed.txt"
    write_row(path, {"iref": -1e-12, "n_current": 11.6e-9, "p_current": 19.2e-9})
    figures = removed_figures(path)
    assert figures == {"removed_n_na": pytest.approx(11.6), "removed_p_na": pytest.approx(19.2)}
    write_row(path, {"iref": 0.27e-9, "n_current": 11.6e-9, "p_current": 19.2e-9})
    with pytest.raises(LawError, match="IREF"):
        removed_figures(path)
    write_row(path, {"iref": 0.0, "n_current": -1e-9, "p_current": 19.2e-9})
    with pytest.raises(LawError, match="sign"):
        removed_figures(path)
    write_row(path, {"iref": -2e-9, "n_current": 11.6e-9, "p_current": 19.2e-9})
    with pytest.raises(LawError, match="IREF"):
        removed_figures(path)
    write_row(path, {"iref": 0.0, "n_current": -1e-9, "p_current": 19.2e-9})
    with pytest.raises(LawError, match="sign"):
        removed_figures(path)
    path.write_text(" time iref n_current\n 0 0 x\n")
    with pytest.raises(LawError):
        removed_figures(path)


def test_aid_offset_is_the_worse_line_at_the_1_mhz_point_in_either_order(tmp_path):
    for vbna, vbpa in ((0.3004, 0.8999), (0.3001, 0.8996)):
        write_law(tmp_path, lambda iref: 30.0, state={"v(vbna)": vbna, "v(vbpa)": vbpa})
        figures, _, failures = law_figures(tmp_path, VDD)
        assert failures == []
        assert figures["aid_offset_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["aid_vbp_mv_30n"] == pytest.approx(-0.4, abs=1e-6)
    assert figures["aid_vbn_mv_low"] == pytest.approx(0.1, abs=1e-6)


def test_point_without_the_aid_lines_fails(tmp_path):
    write_law(tmp_path, lambda iref: 30.0)
    path = tmp_path / "law_30n.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(vbpa)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    figures, _, failures = law_figures(tmp_path, VDD)
    assert "aid_offset_mv" not in figures and "v(vbpa)" in failures[0]
