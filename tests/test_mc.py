"""Mismatch summary tests"""

import pytest

from noa_design import mc

LIMITS = "signoff/noa_vitals.limits.toml"


def write_sample(folder, sample, cmrr_db, vos_in_mv, fallback=False):
    """Write one sample's run.log as signoff leaves it."""
    run = folder / "spec" / "mismatch" / f"slow_cold_sample_{sample}"
    run.mkdir(parents=True)
    lines = ["Circuit: CMRR and input offset at 50 Hz"]
    if fallback:
        lines.append("Note: Transient op started")
    lines += [
        f"cmrr_db = {cmrr_db:.10e}",
        f"vos_in_mv = {vos_in_mv:.10e}",
        f"vos_in_spec = {1.0 if vos_in_mv < 5 else 0.0:.10e}",
    ]
    (run / "run.log").write_text("\n".join(lines) + "\n")


def write_runs(folder, values):
    """Write the runs and the values.csv lines of the three mismatch rows."""
    lines = ["row,where,value,unit,netlist"]
    for sample, (cmrr_db, vos_in_mv) in enumerate(values, 1):
        write_sample(folder, sample, cmrr_db, vos_in_mv, fallback=sample == 3)
        for row in ("cmrr_50hz", "cmrr_50hz_stretch"):
            lines.append(f"{row},slow_cold sample {sample},1,,schematic")
    lines.append("offset_yield,slow_cold,1,,schematic")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_summary_known_answer(tmp_path):
    print("summarising four runs of known CMRR and offset")
    write_runs(tmp_path, [(75.0, 1.0), (65.0, 6.0), (80.0, 2.0), (72.0, 0.5)])
    lines = mc.summarise(str(tmp_path), LIMITS)
    text = "\n".join(lines)
    print(text)
    assert "cmrr_50hz: yield 100.0 % of 4 runs" in text
    assert "cmrr_50hz_stretch: yield 75.0 % of 4 runs" in text
    assert "offset_yield: yield 75.0 % of 4 runs" in text
    assert "lowest CMRR: sample 2, CMRR 65.00 dB, input offset 6.000 mV" in text
    assert "largest offset: sample 2, CMRR 65.00 dB, input offset 6.000 mV" in text
    assert lines[-1] == "mc: 1 of 4 runs fell back to the transient operating point (samples 3)"


def test_worst_in_both_orders(tmp_path):
    print("picking the worst run whichever comes first")
    for order, values in enumerate([[(61.0, 4.0), (79.0, 0.2)], [(79.0, 0.2), (61.0, 4.0)]]):
        folder = tmp_path / str(order)
        write_runs(folder, values)
        samples = mc.read_samples(str(folder), ["cmrr_db", "vos_in_mv"])
        worst = 1 + order
        assert mc.lowest(samples, "cmrr_db")[0] == worst
        assert mc.highest(samples, "vos_in_mv")[0] == worst


def test_missing_and_garbled_runs_fail(tmp_path):
    print("refusing a missing folder, a garbled figure and a non-0/1 yield figure")
    with pytest.raises(FileNotFoundError):
        mc.summarise(str(tmp_path / "nowhere"), LIMITS)
    write_runs(tmp_path, [(75.0, 1.0)])
    log = tmp_path / "spec" / "mismatch" / "slow_cold_sample_1" / "run.log"
    log.write_text(log.read_text().replace("cmrr_db = 7.5", "cmrr_db = x7.5"))
    with pytest.raises(ValueError):
        mc.summarise(str(tmp_path), LIMITS)
    log.write_text(log.read_text().replace("cmrr_db = x7.5", "cmrr_db = 7.5").replace("vos_in_spec = 1.0", "vos_in_spec = 0.5"))
    with pytest.raises(ValueError):
        mc.summarise(str(tmp_path), LIMITS)
    with pytest.raises(SystemExit):
        mc.main([str(tmp_path)])


def test_runs_that_signoff_did_not_list_fail(tmp_path):
    print("refusing runs that values.csv does not count and a folder with no sample number")
    write_runs(tmp_path, [(75.0, 1.0), (72.0, 0.5)])
    values = tmp_path / "spec" / "values.csv"
    values.write_text("\n".join(values.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(ValueError):
        mc.summarise(str(tmp_path), LIMITS)
    (tmp_path / "spec" / "mismatch" / "slow_cold_sample_2").rename(tmp_path / "spec" / "mismatch" / "slow_cold")
    with pytest.raises(ValueError):
        mc.read_samples(str(tmp_path), ["cmrr_db"])
