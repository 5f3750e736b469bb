import io
import json

from axtern import progress

ORFS = """Running floorplan.tcl, stage 2_1_floorplan
Log                        Elapsed/s Peak Memory/MB  sha1sum .odb [0:20)
2_1_floorplan                      1            112 c4d3f682f52b1f7a331c
/opt/orfs/flow/scripts/flow.sh 2_2_floorplan_macro macro_place
2_1_floorplan is not a summary row here
Log                        Elapsed/s Peak Memory/MB  sha1sum .odb [0:20)
5_2_route                         14            564 a6f882a6e81233b2d3f7
Log                        Elapsed/s Peak Memory/MB  sha1sum .odb [0:20)
1_1_yosys_canonicalize             0             32                  N/A
1_2_yosys                          0             32 4d634ee5736347db4cc4
"""


def test_one_line_a_stage_with_its_log():
    out = io.StringIO()
    assert progress.follow_block(io.StringIO(ORFS), "logs", out) == 2
    assert out.getvalue().splitlines() == ["block: 2_1_floorplan done in 1 s; log logs/2_1_floorplan.log",
                                           "block: 5_2_route done in 14 s; log logs/5_2_route.log"]


def test_flow_with_no_stage_says_so(monkeypatch, capsys):
    monkeypatch.setattr("sys.stdin", io.StringIO("Error: no such design\n"))
    assert progress.main(["block", "logs"]) == 0
    assert capsys.readouterr().out == "block: ORFS reported no finished stage\n"


def test_characterisation_line(tmp_path, capsys):
    result = tmp_path / "char" / "tt" / "axt_nti_1.json"
    result.parent.mkdir(parents=True)
    result.write_text(json.dumps({"cell": "axt_nti_1", "corner": {"name": "tt"}, "runs": [1, 2, 3],
                                  "leakage": [{}, {}, {}]}))
    assert progress.main(["char", str(result)]) == 0
    assert capsys.readouterr().out == (f"cells: axt_nti_1 at tt characterised, 3 runs, 3 states; "
                                       f"log {tmp_path}/char/runs/axt_nti_1.tt/run.log\n")


def test_garbled_result_fails(tmp_path, capsys):
    result = tmp_path / "axt_nti_1.json"
    result.write_text('{"cell": "axt_nti_1", "runs": [')
    assert progress.main(["char", str(result)]) == 1
    error = capsys.readouterr().err
    assert "not a characterisation result" in error and len(error.strip().splitlines()) == 1
