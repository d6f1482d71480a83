import json

import pytest

from elkora import study
from elkora.study import StudyError

TODAY = {"inv_1_rise_tt": "fail", "inv_1_fall_tt_layout": "pass", "nor2_1_rise_tt_layout": "fail",
         "decap_c": "pass", "inv_vm_frac": "pass"}


def test_rows_gained_are_counted_and_none_lost():
    candidate = {**TODAY, "nor2_1_rise_tt_layout": "pass"}
    met, lost = study.compare(TODAY, candidate)
    assert met == ["inv_1_fall_tt_layout", "nor2_1_rise_tt_layout"] and lost == []


def test_a_row_that_today_meets_is_lost_in_either_order():
    # A kit row and a spread row, each lost once; both must be named whichever is lost.
    for row in ("inv_1_fall_tt_layout", "decap_c"):
        met, lost = study.compare(TODAY, {**TODAY, row: "fail"})
        assert lost == [row]
    assert study.compare(TODAY, {name: status for name, status in TODAY.items() if name != "decap_c"})[1] == ["decap_c"]


def test_only_rows_of_the_four_logic_cells_count_as_kit_rows():
    assert study.kit_rows(TODAY) == {"inv_1_rise_tt", "inv_1_fall_tt_layout", "nor2_1_rise_tt_layout"}


def test_report_without_spec_rows_is_refused(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"status": "pass"}}}))
    with pytest.raises(StudyError, match="no spec rows"):
        study.verdicts(study.report(path))


def test_missing_or_garbled_report_is_refused(tmp_path):
    with pytest.raises(StudyError, match="is missing"):
        study.report(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text('{"checks": ')
    with pytest.raises(StudyError, match="is garbled"):
        study.report(tmp_path / "garbled.json")


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndecap_c,tt_025C_3v30,9.356,fF,layout\n"
                    "decap_c,sf_025C_3v30,9.354,fF,layout\n")
    assert study.values(path) == {("decap_c", "tt_025C_3v30"): 9.356, ("decap_c", "sf_025C_3v30"): 9.354}
    (tmp_path / "bad.csv").write_text("row,where,value,unit,netlist\ndecap_c,tt_025C_3v30,9.3 fF,fF,layout\n")
    with pytest.raises(StudyError, match="line 2 does not parse"):
        study.values(tmp_path / "bad.csv")


def test_unknown_candidate_is_refused(tmp_path):
    with pytest.raises(StudyError, match="no candidate"):
        study.prepare("nothing", work=tmp_path / "work")
    assert not (tmp_path / "work").exists()
