import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import noise_figures  # noqa: E402
from noise_figures import NoiseError, contributions  # noqa: E402

CASE = ROOT / "tests/cases/noise_one_point_print.txt"


def test_known_contributions():
    found, total = contributions(CASE.read_text())
    assert total == pytest.approx(244.05e-9, rel=1e-4)
    assert found["onoise.m.xm1.msky130_fd_pr__nfet_01v8"] == pytest.approx(202.1e-9, rel=1e-3)
    assert found["onoise_r.xr1.rbody"] == pytest.approx(135.6e-9, rel=1e-3)
    # components are not counted twice
    assert "onoise.m.xm1.msky130_fd_pr__nfet_01v8.1overf" not in found


def test_ranking_follows_the_values_in_both_orders(capsys):
    text = CASE.read_text()
    noise_figures.main([str(CASE), "--top", "2"])
    assert "contributor 1: xm1," in capsys.readouterr().out

    # swap the two largest elements and the ranking must follow
    swapped = text.replace("onoise.m.xm1.msky130_fd_pr__nfet_01v8 =", "onoise_r.xr1.rbodyswap =")
    swapped = swapped.replace("onoise_r.xr1.rbody =", "onoise.m.xm1.msky130_fd_pr__nfet_01v8 =")
    swapped = swapped.replace("onoise_r.xr1.rbodyswap =", "onoise_r.xr1.rbody =")
    found, _ = contributions(swapped)
    assert max(found, key=found.get) == "onoise_r.xr1.rbody"


def test_missing_total_fails():
    text = "\n".join(line for line in CASE.read_text().split("\n") if not line.startswith("inoise_spectrum"))
    with pytest.raises(NoiseError, match="inoise_spectrum"):
        contributions(text)


def test_garbled_value_fails():
    with pytest.raises(NoiseError, match="not a number"):
        contributions(CASE.read_text().replace("= 2.6028481477e-09", "= 2.60x8e-09", 1))


def test_elements_that_do_not_add_up_fail():
    text = "\n".join(line for line in CASE.read_text().split("\n") if "rbody" not in line)
    with pytest.raises(NoiseError, match="add to"):
        contributions(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        noise_figures.main([str(tmp_path / "run.log")])
    assert "cannot read" in str(stop.value)
