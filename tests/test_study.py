import pytest

from ogleak import corners, kit, logic, measure, netlist, spice, study

TT = corners.Corner("tt", 1.80, 25)
HOT = corners.Corner("tt", 1.80, 100)
SS = corners.Corner("ss", 1.60, 100)


def cdl(short, kit_name="hd"):
    return netlist.read_cdl(kit.cdl_path(kit_name), kit.full_name(kit_name, short))


def points(cell, corner, supplied):
    made = []
    for state in logic.states(cell):
        vpwr, vpb = supplied[state.when]
        made.append(measure.Point(corner.vdd, corner.temp, state.index, {"vvpwr": -vpwr, "vvpb": -vpb}))
    return made


# ratios and medians

def test_ratio_matches_states_written_in_any_order():
    ratios = study.state_ratios({"!B&A": 6.0, "A&B": 1.0}, {"A&!B": 2.0, "B&A": 4.0}, "case")
    assert ratios == {"A&!B": 3.0, "B&A": 0.25}


@pytest.mark.parametrize("values", [[3.0, 0.5, 2.0], [2.0, 0.5, 3.0], [0.5, 3.0, 2.0]])
def test_spread_picks_least_and_greatest_in_any_order(values):
    assert study.spread(values) == (2.0, 0.5, 3.0)


@pytest.mark.parametrize("top, bottom", [({"A": 1.0}, {"A": 1.0, "!A": 1.0}), ({"A": 1.0, "!A": 1.0}, {"A": 1.0})])
def test_state_on_one_side_only_fails(top, bottom):
    with pytest.raises(study.StudyError, match="!A is on one side only"):
        study.state_ratios(top, bottom, "case")


def test_denominator_must_be_positive():
    assert study.state_ratios({"A": 1e-30}, {"A": 1e-300}, "case")["A"] == pytest.approx(1e270)
    for bad in (0.0, -1e-15, float("nan")):
        with pytest.raises(study.StudyError, match="no ratio"):
            study.state_ratios({"A": 1.0}, {"A": bad}, "case")


def test_garbled_when_fails():
    with pytest.raises(study.StudyError, match="not a product"):
        study.state_ratios({"A|B": 1.0}, {"A|B": 1.0}, "case")


# written figures

def test_written_power_is_vdd_times_vpwr_and_vpb():
    cell = cdl("inv_1")
    made = points(cell, TT, {"!A": (2e-12, 1e-13), "A": (5e-12, 0.0)})
    assert study.written_powers(cell, made, TT) == {"!A": pytest.approx(1.8 * 2.1e-12), "A": pytest.approx(9e-12)}
    with pytest.raises(study.StudyError, match="no point at tt_025C_1v80 A"):
        study.written_powers(cell, made[:1], TT)
    with pytest.raises(study.StudyError, match="no point at tt_100C_1v80"):
        study.written_powers(cell, made, HOT)


def test_current_per_width_of_the_off_transistors():
    cell = cdl("nand2_1")
    width = study.off_width(cell, "p")
    assert width == pytest.approx(2.0)
    assert study.per_width({"A&B": 7.2e-12, "!A&!B": 1e-14}, "B&A", 1.8, width, "case") == pytest.approx(2e-12)
    with pytest.raises(study.StudyError, match="given 0 times"):
        study.per_width({"!A&!B": 1e-14}, "A&B", 1.8, width, "case")


def test_comparison_takes_the_median_over_cells_and_leaves_out_failed_ones():
    proof = {"hd": (TT,)}
    variant = study.Variant("case", "combined", "areas", ("tt",))
    shipped = {("hd", TT.name): {kit.full_name("hd", "inv_1"): {"!A": 1.0, "A": 1.0},
                                 kit.full_name("hd", "nand2_1"): {"!A&!B": 1.0, "!A&B": 1.0, "A&!B": 1.0, "A&B": 1.0}}}
    written = {("hd", "case", TT.name): {"inv_1": {"!A": 0.5, "A": 0.7},
                                         "nand2_1": {"!A&!B": 1.1, "!A&B": 1.3, "A&!B": 1.5, "A&B": 4.0}}}
    planned = {("hd", "case", "tt", 25.0)}
    figures = study.compare(written, shipped, [variant], proof, ("inv_1", "nand2_1", "nor2_1"), planned)
    item = figures["hd", "case", TT.name]
    assert item["errors"] == {"inv_1": pytest.approx(0.4), "nand2_1": pytest.approx(0.4)}
    assert item["ratios"] == {"inv_1": pytest.approx(0.6), "nand2_1": pytest.approx(1.4)}
    assert item["overall"] == pytest.approx(0.4) and item["overall_ratio"] == pytest.approx(1.0)
    assert "nor2_1" not in item["errors"]
    assert study._overall(item, 3).endswith("2 of 3 cells")
    assert not study.compare(written, shipped, [variant], proof, ("inv_1",), {("hd", "case", "tt", 100.0)})


def test_corner_ratio_needs_both_corners():
    proof = {"hd": (SS, HOT)}
    shipped = {("hd", SS.name): {"inv_1": {"!A": 4.0, "A": 30.0}},
               ("hd", HOT.name): {"inv_1": {"!A": 2.0, "A": 3.0}}}
    found = study.corner_ratios({"shipped": shipped, "alone": {("hd", HOT.name): shipped["hd", HOT.name]}},
                                proof, ("inv_1",))
    assert list(found) == [("hd", "ss_100C_1v60 / tt_100C_1v80", "shipped")]
    assert found["hd", "ss_100C_1v60 / tt_100C_1v80", "shipped"]["cells"]["inv_1"] == (6.0, 2.0, 10.0)
    del shipped["hd", SS.name]["inv_1"]["A"]
    with pytest.raises(study.StudyError, match="one side only"):
        study.corner_ratios({"shipped": shipped}, proof, ("inv_1",))


# plan

def test_sessions_split_by_temperature_and_leak_corner_skips_tt(tmp_path):
    proof = {"hd": (corners.Corner("ss", 1.60, 100), corners.Corner("ss", 1.40, 100),
                    corners.Corner("ss", 1.28, -40), TT)}
    cells = {("hd", "inv_1"): cdl("inv_1")}
    paths = {("areas", "hd", "inv_1"): tmp_path / "inv_1.sp"}
    jobs = study.plan_sessions(proof, [study.BY_NAME["combined"], study.BY_NAME["leak"], study.BY_NAME["view"]],
                               ("inv_1",), cells, paths, tmp_path)
    keys = [key for key, _ in jobs]
    assert keys == [("hd", "combined", "inv_1", "ss", -40.0), ("hd", "combined", "inv_1", "ss", 100.0),
                    ("hd", "combined", "inv_1", "tt", 25.0), ("hd", "leak", "inv_1", "ss", -40.0),
                    ("hd", "leak", "inv_1", "ss", 100.0)]
    sessions = dict(jobs)
    assert sessions["hd", "combined", "inv_1", "ss", 100.0].supplies == (1.40, 1.60)
    assert sessions["hd", "combined", "inv_1", "ss", 100.0].models == ()
    ((path, section),) = sessions["hd", "leak", "inv_1", "ss", 100.0].models
    assert section is None and path == str(tmp_path / "models" / "leak.spice")


def test_view_sessions_start_the_devices_of_the_view(tmp_path):
    # the device starts name each device, so the session must hold the netlist's own devices
    cells = {("hd", "nand3_1"): cdl("nand3_1")}
    paths = {("view", "hd", "nand3_1"): tmp_path / "nand3_1.sp"}
    ((_, session),) = study.plan_sessions({"hd": (TT,)}, [study.BY_NAME["view"]], ("nand3_1",), cells, paths,
                                          tmp_path)
    assert {device.name for device in session.cell.devices} == {f"X{index}" for index in range(6)}
    assert "alter m.xdut.x0.msky130_fd_pr__" in spice.render(session)


def test_leak_models_are_complete(tmp_path):
    path = study.leak_models("leak", tmp_path)
    text = path.read_text()
    assert ".param mc_mm_switch=0" in text and ".param mc_pr_switch=0" in text
    # every file the wrapper reaches must exist
    assert spice.model_digest(str(path), None)


def test_missing_leak_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(study.StudyError, match="corners/leak.spice not found"):
        study.leak_models("leak", tmp_path)
    with pytest.raises(study.StudyError, match="sky130.lib.spice not found"):
        study.binned_library()


def test_spice_view_replaces_the_transistors():
    cell = cdl("nand2_1")
    view = study.view_cell(cell, "hd")
    assert view.ports == cell.ports and view.inputs == cell.inputs
    assert [device.sa for device in view.devices] == [None] * 4
    with pytest.raises(study.StudyError, match="hdll kit has no SPICE view"):
        study.view_cell(cdl("nand2_1", "hdll"), "hdll")


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        study.proof_corners(("nokit",))


@pytest.mark.parametrize("workers, allowed", [(0, False), (1, True), (3, True), (4, False)])
def test_at_most_three_workers(workers, allowed, monkeypatch, tmp_path):
    monkeypatch.setattr(study, "study", lambda *arguments: ({}, []))
    words = ["--workers", str(workers), "--folder", str(tmp_path)]
    if allowed:
        assert study.main(words) == 0
    else:
        with pytest.raises(SystemExit):
            study.main(words)


def test_leakage_corners_join_across_processes():
    shipped = {("hd", TT.name): {kit.full_name("hd", "inv_1"): {"A": 1.0}}}
    written = {("hd", "tt_leak", TT.name): {"inv_1": {"A": 2.0}}, ("hd", "leak", SS.name): {"inv_1": {"A": 3.0}},
               ("hd", "binned", TT.name): {"inv_1": {"A": 4.0}}}
    sources = study.gather_sources(shipped, written, ("inv_1",))
    assert sources["leak+tt_leak"] == {("hd", TT.name): {"inv_1": {"A": 2.0}}, ("hd", SS.name): {"inv_1": {"A": 3.0}}}
    assert sources["shipped"] == {("hd", TT.name): {"inv_1": {"A": 1.0}}}
    assert study.state_table(sources)["hd"][TT.name]["inv_1"]["A"] == {
        "shipped": 1.0, "tt_leak": 2.0, "binned": 4.0, "leak+tt_leak": 2.0}


def test_floor_count_just_below_the_floor():
    proof = {"hd": (TT,)}
    floor = measure.FLOOR * TT.vdd
    counted = study.floor_counts({"case": {("hd", TT.name): {"inv_1": {"A": floor, "!A": floor * 0.999}}}}, proof)
    assert counted["hd", TT.name, "case"] == (1, 2)
