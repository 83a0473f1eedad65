"""Tests of the shared time step"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lengths  # noqa: E402
import make_trim  # noqa: E402
import step  # noqa: E402
from lengths import LengthError  # noqa: E402

PLAIN_DECKS = sorted((ROOT / "benches").glob("*.sp"))


@pytest.fixture(autouse=True)
def no_run_setting(monkeypatch):
    monkeypatch.delenv("SIGNOFF_MAX_STEP", raising=False)
    for name in ("STANDBY", "MODEL", "STARTUP", "TOP", "AGC", "TUNE", "SPAN"):
        monkeypatch.delenv(f"SIGNOFF_{name}_MAX_STEP", raising=False)


def test_include_gives_the_steps():
    print("reading the step include")
    assert step.read() == pytest.approx(20e-12)
    for name in ("startup_max_step", "model_max_step", "top_max_step", "agc_max_step",
                 "tune_max_step", "span_max_step"):
        assert step.read(name) == pytest.approx(10e-12), name
    assert step.read("standby_max_step") == pytest.approx(100e-9)


def test_run_setting_replaces_the_include(monkeypatch):
    monkeypatch.setenv("SIGNOFF_MAX_STEP", "10p")
    assert step.read() == pytest.approx(10e-12)
    assert step.read("model_max_step") == pytest.approx(10e-12)
    monkeypatch.setenv("SIGNOFF_MODEL_MAX_STEP", "20p")
    assert step.read("model_max_step") == pytest.approx(20e-12)


def test_garbled_run_setting_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_MAX_STEP", "ten")
    with pytest.raises(LengthError):
        step.read()


def test_missing_step_is_named(tmp_path):
    path = tmp_path / "step.spice"
    path.write_text(".param standby_max_step = 10n\n")
    with pytest.raises(LengthError, match="max_step"):
        step.read(path=path)


@pytest.mark.parametrize("seconds, text", [(20e-12, "20p"), (10e-12, "10p"), (2.5e-12, "2.5p"),
                                           (10e-9, "10000p")])
def test_step_as_spice(seconds, text):
    assert step.spice(seconds) == text


@pytest.mark.parametrize("seconds", [0.0, -10e-12, 2e-6])
def test_unlikely_step_fails(seconds):
    with pytest.raises(LengthError):
        step.spice(seconds)


@pytest.mark.parametrize("setting, text", [(None, ".tran 20p 1560n 0 20p"),
                                           ("10p", ".tran 10p 1560n 0 10p")])
def test_trim_deck_takes_the_step(monkeypatch, setting, text):
    if setting:
        monkeypatch.setenv("SIGNOFF_MAX_STEP", setting)
    deck, _ = make_trim.deck("high", [], "fixture.spice")
    assert [line for line in deck.splitlines() if line.startswith(".tran")] == [text]


@pytest.mark.parametrize("path", PLAIN_DECKS, ids=[path.stem for path in PLAIN_DECKS])
def test_every_deck_takes_its_step_from_the_include(path):
    print(f"checking the transient of {path.name}")
    lines = path.read_text().splitlines()
    transients = [k for k, line in enumerate(lines) if line.lower().startswith(".tran")]
    assert len(transients) == 1
    line = lines[transients[0]]
    own = f"{path.stem}_max_step"
    name = own if own in lengths.read(step.STEP) else "max_step"
    assert re.fullmatch(rf"\.tran \{{{name}\}} \S+ 0 \{{{name}\}}", line), line
    included = [k for k, text in enumerate(lines) if text.strip() == ".include benches/step.spice"]
    assert included and included[0] < transients[0]
