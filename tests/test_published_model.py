# Published KHN model
from pathlib import Path

import pytest

from ennet import ngspice

ROOT = Path(__file__).resolve().parents[1]

# The pole frequency in the Results section of the paper, printed for comparison only
PAPER_F0_KHZ = 198.39


def test_published_f0_and_q(tmp_path):
    print("running benches/ac.sp on the published model")
    values = ngspice.run(ROOT / "benches" / "ac.sp", tmp_path / "run",
                         includes=[ROOT / "tests" / "cases" / "bench_bias.sp",
                                   ROOT / "models" / "khn_published.sp",
                                   ROOT / "tests" / "cases" / "published_pins.sp"],
                         figures=["f0_lp_mhz", "q_bp"])
    f0_khz = 1000 * values["f0_lp_mhz"]

    # report beside the published figures
    print(f"f0 = {f0_khz:.2f} kHz against 266.6 kHz "
          f"(the paper gives {PAPER_F0_KHZ} kHz in its Results section)")
    print(f"Q = {values['q_bp']:.4f} against 1.732")

    assert f0_khz == pytest.approx(266.6, rel=0.005)
    assert values["q_bp"] == pytest.approx(1.732, rel=0.005)
