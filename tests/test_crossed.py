"""Precharge check tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("blocks_prechargecheck", BLOCKS / "prechargecheck.py")
prechargecheck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(prechargecheck)


def settle_log(path, seconds):
    path.write_text(f"mid                 =  5.394671e-01\nt_10mv_us           =   {seconds}\n"
                    f"t_100mv_us          =   1.84657e-06\n")
    return path


def burst_log(path, offset_p="0.0132161", offset_n="0.0132161", tau="1.0354"):
    path.write_text(
        "burst: mid 0.659969 V\n"
        f"burst: settled offset outp {offset_p} mV outn {offset_n} mV\n"
        "burst: precharge supply current 3.58654 uA and pacore 0.896383 uA\n"
        "burst: asleep precharge supply current 3.58883 uA and pacore 0.896383 uA\n"
        "burst: asleep offset outp 7.59821E-06 mV\n"
        f"burst: common-mode resistance 1.06951 Mohm and time constant {tau} us\n"
        "burst: points 181\n"
        "burst: precharge shunt at 900 MHz 223.204 kohm and loss 0.00194529 dB\n")
    return path


def check(tmp_path, capsys, settle="4.39299e-06", settle_high="4.33508e-06", **burst):
    logs = ["--settle", settle_log(tmp_path / "settle.log", settle),
            "--settle-high", settle_log(tmp_path / "settle_high.log", settle_high),
            "--burst", burst_log(tmp_path / "burst.log", **burst)]
    capsys.readouterr()
    code = prechargecheck.main([str(arg) for arg in logs])
    out = capsys.readouterr().out
    print(out)
    return code, out


def test_settle_time_in_microseconds(tmp_path):
    print("checking that 4.39299e-06 s reads as 4.393 us")
    assert prechargecheck.settle_time_us(settle_log(tmp_path / "settle.log", "4.39299e-06")) == pytest.approx(4.39299)


def test_burst_figures_keep_their_signs_and_exponents(tmp_path):
    print("checking signed offsets and an exponent in the time constant")
    figures = prechargecheck.burst_figures(burst_log(tmp_path / "burst.log", "-3.5", "2.5E-03", "2.6418E+06"))
    assert figures["offset_p_mv"] == pytest.approx(-3.5)
    assert figures["offset_n_mv"] == pytest.approx(2.5e-3)
    assert figures["tau_us"] == pytest.approx(2.6418e6)
    assert figures["shunt_kohm"] == pytest.approx(223.204)


def test_keeper_figures_pass(tmp_path, capsys):
    print("checking the figures of ff_hot with the keepers")
    code, out = check(tmp_path, capsys)
    assert code == 0
    assert "in 4.39 us" in out
    assert "worst +0.0132 mV" in out
    assert "pass (0 failed checks)" in out


def test_settle_over_the_hold_fails(tmp_path, capsys):
    print("checking that 4.60 us from the supply fails")
    code, out = check(tmp_path, capsys, settle_high="4.6e-06")
    assert code == 1
    assert "FAIL (1 failed checks)" in out


@pytest.mark.parametrize("offsets", [("359.11", "2.0"), ("2.0", "359.11"), ("-12.0", "2.0"), ("2.0", "-12.0")])
def test_worst_offset_in_either_order(tmp_path, capsys, offsets):
    print(f"checking that offsets {offsets} fail on the larger one")
    code, out = check(tmp_path, capsys, offset_p=offsets[0], offset_n=offsets[1])
    worst = max((float(value) for value in offsets), key=abs)
    assert code == 1
    assert f"worst {worst:+.4f} mV" in out


def test_offset_under_the_limit_in_either_order(tmp_path, capsys):
    print("checking that offsets of 9 and 0.5 mV pass in both orders")
    for offsets in (("9.0", "0.5"), ("0.5", "9.0")):
        code, out = check(tmp_path, capsys, offset_p=offsets[0], offset_n=offsets[1])
        assert code == 0
        assert "worst +9.0000 mV" in out


def test_failed_measure_fails(tmp_path, capsys):
    print("checking that a failed .meas line fails the check")
    code, out = check(tmp_path, capsys, settle="failed")
    assert code == 1
    assert "no line matches" in out


def test_missing_log_fails(tmp_path, capsys):
    print("checking that a missing burst log fails the check")
    capsys.readouterr()
    code = prechargecheck.main(["--settle", str(settle_log(tmp_path / "a.log", "4.39e-06")),
                                "--settle-high", str(settle_log(tmp_path / "b.log", "4.33e-06")),
                                "--burst", str(tmp_path / "none.log")])
    out = capsys.readouterr().out
    assert code == 1
    assert "log not found" in out


def test_garbled_burst_log_fails(tmp_path, capsys):
    print("checking that a truncated burst log fails the check")
    code = prechargecheck.main(["--settle", str(settle_log(tmp_path / "a.log", "4.39e-06")),
                                "--settle-high", str(settle_log(tmp_path / "b.log", "4.33e-06")),
                                "--burst", str(CASES / "truncated_burst.log")])
    out = capsys.readouterr().out
    assert code == 1
    assert "FAIL" in out
