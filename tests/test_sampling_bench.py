import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sampling  # noqa: E402


def test_codes_round_each_node_to_its_own_code():
    assert sampling.codes({"vptat": 0.5164, "vbe": 0.7040}, 1.0) == (529, 721)
    assert sampling.codes({"vptat": 0.7040, "vbe": 0.5164}, 1.0) == (721, 529)


def test_codes_follow_the_reference():
    assert sampling.codes({"vptat": 0.5, "vbe": 0.25}, 2.0) == (256, 128)


def test_codes_round_half_an_lsb_up():
    lsb = 1.0 / 1024
    assert sampling.codes({"vptat": 100.5 * lsb, "vbe": 100.49 * lsb}, 1.0) == (101, 100)


def test_missing_node_fails():
    with pytest.raises(KeyError):
        sampling.codes({"vptat": 0.5}, 1.0)


def test_figures_are_read_from_the_deck_output():
    text = "code_ptat = 1\nsampled_error_lsb = 0.15\nnoise\nptat_error_lsb = -0.2\n"
    assert sampling.FIGURE.findall(text) == [("code_ptat", "1"), ("sampled_error_lsb", "0.15"),
                                              ("ptat_error_lsb", "-0.2")]


def test_deck_prints_every_required_figure():
    deck = (sampling.ROOT / "benches/sampling.sp").read_text()
    for name in sampling.REQUIRED:
        assert f'echo "{name} = $&{name}"' in deck


def test_rows_of_our_own_read_figures_of_the_deck():
    rows = tomllib.loads((sampling.ROOT / "signoff/saftemp.toml").read_text())["spec"]
    figures = {row["figure"] for row in rows if row["figure"].startswith("sampling.")}
    assert figures == {f"sampling.{name}" for name in sampling.REQUIRED}


def test_fast_hot_rows_cover_both_supplies():
    rows = tomllib.loads((sampling.ROOT / "signoff/saftemp.toml").read_text())["spec"]
    rows = {row["name"]: row for row in rows}
    for name in ("hold_drift", "plate_error"):
        assert rows[name]["corners"] == ["fast_hot"]
        assert rows[name]["at"] == {"vdd": [1.08, 1.32]}
    assert "fast_hot" in rows["sampling_error"]["corners"]
