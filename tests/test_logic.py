# ---------------------------------------------------------------- test_logic.py
# Known answers of the trim search bench

import shutil
from pathlib import Path

import pytest

from benches import logic
from benches.tools import BenchError
from model import params

NOMINAL = Path(__file__).resolve().parent / "cases" / "model_nominal.txt"


def nominal(**changes):
    values = params.read(NOMINAL)
    values.update(changes)
    return values


# ---------------------------------------------------------------- best code and residual

def test_nominal_model_balances_at_zero():
    assert logic.balance_af(nominal(), 3) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("cimb, code, best, residual", [
    (318000, 96, 96, -2000),
    (318000, 95, 96, 8000),
    (-318000, 32, 32, 2000),
    (-318000, 33, 32, -8000),
    (400000, 104, 104, 0),
    (-400000, 24, 24, 0),
])
def test_best_code_and_residual(cimb, code, best, residual):
    found_residual, found_best, reasons = logic.judge(cimb, code, 3, nominal())
    assert found_best == best
    assert found_residual == pytest.approx(residual)
    assert reasons == []


def test_two_steps_off_fails():
    residual, best, reasons = logic.judge(-400000, 26, 3, nominal())
    assert (residual, best) == (pytest.approx(-20000), 24)
    assert len(reasons) == 2 and "beyond 10 fF" in reasons[0] and "+2 steps" in reasons[1]


def test_residual_just_over_limit_fails():
    residual, best, reasons = logic.judge(10300, 64, 3, nominal(trim_step=21e-15))
    assert (residual, best) == (pytest.approx(10300), 64)
    assert reasons == ["residual +10.30 fF beyond 10 fF"]


def test_unknown_code_fails():
    assert logic.judge(0, -1, 3, nominal())[2] == ["final code unknown"]


def test_model_offset_is_referred_back():
    # 10 mV after the low gain of 7.04e11 V/F is -14.2045 fF
    values = nominal(fe_offset=0.01)
    assert logic.balance_af(values, 0) == pytest.approx(-14204.5, abs=0.1)
    residual, best, reasons = logic.judge(0, 65, 0, values)
    assert best == 65 and reasons == [] and residual == pytest.approx(4204.5, abs=0.1)


def test_dac_imbalance_moves_balance():
    # pull 20 nA above push needs 10 nA from the converter: 8 mV held
    values = nominal(dac_push=0.24e-6, dac_pull=0.26e-6)
    assert logic.balance_af(values, 7) == pytest.approx(8.0e-3 / 8.96e11 * 1e18, rel=1e-6)


def test_midway_cases_straddle_a_rounding_point():
    for values in (nominal(), nominal(fe_offset=0.01, trim_step=12e-15)):
        rows = {name: cimb for name, cimb, *_ in logic.cases(values)}
        for sign in ("plus", "minus"):
            below = logic.judge(rows[f"below_midway_{sign}"], 64, 3, values)[1]
            above = logic.judge(rows[f"above_midway_{sign}"], 64, 3, values)[1]
            assert above == below + 1


def test_cases_hold_the_required_imbalances():
    rows = logic.cases(nominal())
    assert len(rows) <= 20 and len({name for name, *_ in rows}) == len(rows)
    nominal_gain = {cimb for _, cimb, gain, _ in rows if gain == logic.NOMINAL_GAIN}
    assert {0, 400000, -400000, 318000} <= nominal_gain


# ---------------------------------------------------------------- parameter files

def parameter_folder(tmp_path, corners):
    folder = tmp_path / "cases"
    folder.mkdir()
    for corner in corners:
        shutil.copy(NOMINAL, folder / f"model_{corner}.txt")
    return folder


def stop_code(monkeypatch, tmp_path, folder):
    monkeypatch.setattr(logic, "CASES", folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    with pytest.raises(SystemExit) as stop:
        logic.main()
    return stop.value.code


def test_missing_parameter_file_stops_the_bench(tmp_path, monkeypatch, capsys):
    folder = parameter_folder(tmp_path, ("typical", "slow"))
    assert stop_code(monkeypatch, tmp_path, folder) == 1
    assert "model_fast.txt" in capsys.readouterr().err


def test_garbled_parameter_file_stops_the_bench(tmp_path, monkeypatch, capsys):
    folder = parameter_folder(tmp_path, ("typical", "slow", "fast"))
    path = folder / "model_slow.txt"
    path.write_text(path.read_text().replace("c_int            15e-12", "c_int 15p"))
    assert stop_code(monkeypatch, tmp_path, folder) == 1
    assert "c_int is not a number" in capsys.readouterr().err


# ---------------------------------------------------------------- testbench output

ROWS = [("zero", 0, 3, 0), ("plus_400", 400000, 3, 0)]
ZERO = "case zero cimb_af=0 gain=3 code=64 finished=1 errors=0"
PLUS = "case plus_400 cimb_af=400000 gain=3 code=104 finished=1 errors=2"
PLUS_ERRORS = ["error plus_400 bit 3 is 0 after 126 ones, expected 1", "error plus_400 clear held 1 cycles"]


def search_output(*lines, run=2):
    return "\n".join(list(lines) + [f"cases_run {run}", "tests/logic/tb_trim.sv:200: $finish called at 5 (1ps)"])


def test_search_output_reads():
    results = logic.parse_search(search_output(ZERO, *PLUS_ERRORS, PLUS), ROWS)
    assert results["zero"]["code"] == 64 and results["zero"]["reasons"] == []
    assert results["plus_400"]["reasons"] == ["bit 3 is 0 after 126 ones, expected 1", "clear held 1 cycles"]


@pytest.mark.parametrize("text, message", [
    (search_output(ZERO, *PLUS_ERRORS, PLUS.replace("code=104", "code=x")), "unreadable"),
    (search_output(ZERO, *PLUS_ERRORS, PLUS, "VCD warning: no dump file"), "unreadable"),
    (search_output(ZERO), "no result"),
    (search_output(ZERO, *PLUS_ERRORS, PLUS, run=3), "ran 3 cases"),
    (search_output(ZERO, PLUS), "shows none"),
    (search_output(ZERO, ZERO, *PLUS_ERRORS, PLUS), "twice"),
    (search_output(ZERO, *PLUS_ERRORS, PLUS.replace("400000", "300000")), "another imbalance"),
])
def test_garbled_search_output_fails(text, message):
    with pytest.raises(BenchError, match=message):
        logic.parse_search(text, ROWS)


def test_reset_output_reads():
    assert logic.parse_reset("reset unknown_outputs=0 finished=1 errors=0\n") == (0, [])
    text = ("error reset code 0000000 clear 1 done 0 under reset, expected 1000000 1 0\n"
            "reset unknown_outputs=2 finished=1 errors=1\n")
    assert logic.parse_reset(text) == (2, ["code 0000000 clear 1 done 0 under reset, expected 1000000 1 0"])


@pytest.mark.parametrize("text, message", [
    ("reset unknown_outputs=x finished=1 errors=0\n", "unreadable"),
    ("error reset done not asserted\n", "without its summary"),
    ("reset unknown_outputs=0 finished=1 errors=0\n" * 2, "twice"),
])
def test_garbled_reset_output_fails(text, message):
    with pytest.raises(BenchError, match=message):
        logic.parse_reset(text)
