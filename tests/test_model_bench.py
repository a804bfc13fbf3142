"""The model bench's draws: the same figures however many processes share them"""

import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import converter, parameters  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    sys.modules["model_bench"] = module  # so that the worker processes find draw_chunk
    spec.loader.exec_module(module)
    return module


def figures(text):
    found = dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("note"))
    if "sndr_cal_m3s_db" not in found:
        raise AssertionError("the bench printed no sndr_cal_m3s_db")
    return found


@pytest.fixture(scope="module")
def model():
    return converter.Model(parameters.load(os.path.join(CASES, "model_params_tt.json")))


def run(module, model, processes, folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(module, "CHUNK", 2)
    monkeypatch.setattr(module, "workers", lambda: processes)
    capsys.readouterr()
    module.report(model, 6, 0.0)
    return figures(capsys.readouterr().out)


def test_draws_do_not_depend_on_the_processes(model, tmp_path, capsys, monkeypatch):
    print("six draws in chunks of two, on one process and on three")
    module = bench()
    alone = run(module, model, 1, tmp_path, capsys, monkeypatch)
    shared = run(module, model, 3, tmp_path, capsys, monkeypatch)
    assert alone == shared
    assert float(alone["sndr_cal_m3s_db"]) > 40


def test_the_chunks_are_the_dies_in_order(model, tmp_path, capsys, monkeypatch):
    print("one chunk of six draws against three of two")
    module = bench()
    whole = run(module, model, 1, tmp_path, capsys, monkeypatch)
    monkeypatch.setattr(module, "CHUNK", 6)
    capsys.readouterr()
    module.report(model, 6, 0.0)
    single = figures(capsys.readouterr().out)
    # the noise of the tones is drawn a chunk at a time, so only the ramp's figures compare
    for name in ("dnl_uncal_lsb", "inl_uncal_lsb"):
        assert whole[name] == single[name]


def test_too_few_draws_fail(monkeypatch):
    monkeypatch.setenv("MODEL_DRAWS", "1")
    with pytest.raises(ValueError, match="two or more"):
        bench().draws()
    monkeypatch.setenv("MODEL_DRAWS", "many")
    with pytest.raises(ValueError):
        bench().draws()
