"""Corner table tests"""

import pytest

from noa_design import corners

CONFIG = "signoff/noa_vitals.toml"


def write_run(folder, bench, where, header, figures, fallback=False):
    """Write one run's deck head and log as signoff leaves them."""
    run = folder / "spec" / bench / where
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"{header}\n.param vdd=1.08\n")
    lines = ["Circuit: a bench"] + (["Note: Transient op started"] if fallback else [])
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    (run / "run.log").write_text("\n".join(lines) + "\n")


def test_per_corner_benches():
    print("listing the benches that hold at every corner")
    benches = corners.corner_benches(corners.read_config(CONFIG))
    print(benches)
    for bench in ("gain", "noise", "wake", "function", "stability", "current", "isolation"):
        assert bench in benches
    for bench in ("mismatch", "function_typical", "sequencer_bench", "sequencer_reset"):
        assert bench not in benches


def test_table_known_answer(tmp_path):
    print("tabling two runs in process order with one fallback")
    write_run(tmp_path, "gain", "slow_cold_temp_85.0_vdd_1.32", "* run at ss, 1.32 V, 85 C, res wcs", {"gain_vv": 19.5}, True)
    write_run(tmp_path, "gain", "typical_temp_0.0_vdd_1.08", "* run at tt, 1.08 V, 0 C", {"gain_vv": 20.25})
    lines, empty = corners.report(str(tmp_path), ["gain"])
    print("\n".join(lines))
    assert lines[0].split() == ["gain", "tt", "1.08V", "0C", "ss", "1.32V", "85C"]
    assert lines[1].split() == ["gain_vv", "20.25", "19.5"]
    assert "corners: 1 of 2 runs fell back to the transient operating point" in lines
    assert "corners: fell back: gain ss 1.32 85.0" in lines
    assert empty == []


def test_empty_garbled_and_missing_runs(tmp_path):
    print("refusing a missing bench, a garbled deck head and a run with no figure")
    with pytest.raises(FileNotFoundError):
        corners.report(str(tmp_path), ["gain"])
    write_run(tmp_path, "noise", "typical", "* run somewhere", {"vn_uvrms": 6.0})
    with pytest.raises(ValueError):
        corners.report(str(tmp_path), ["noise"])
    write_run(tmp_path, "wake", "typical", "* run at tt, 1.2 V, 27 C", {})
    lines, empty = corners.report(str(tmp_path), ["wake"])
    assert empty == ["wake tt 1.2 27.0"]
    with pytest.raises(SystemExit):
        corners.main(["table", str(tmp_path), "wake"])


def test_post_script_figures(tmp_path):
    print("taking a figure that only the post script printed")
    write_run(tmp_path, "function", "typical", "* run at tt, 1.2 V, 27 C", {})
    post = tmp_path / "spec" / "function" / "typical" / "post.log"
    post.write_text("post: reading function.txt\ngain_vv = 19.96\n")
    lines, empty = corners.report(str(tmp_path), ["function"])
    print("\n".join(lines))
    assert lines[1].split() == ["gain_vv", "19.96"]
    assert empty == []

