"""The search of benches/trim.spice run by ngspice on an ideal part whose currents follow a known code law."""

import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"

# The ideal part: I = I_0/(scale (0.6 + 0.0125 u)), u the offset code (the sign bit inverted), one law a
# range, plus an extra resistance from u = 40 up in the 5 uA range to plant one large step.
PART = """* ideal trimmed part
.param vdd=1.2 scale_high={scale_high} scale_low={scale_low} extra={extra}
.option reltol=1e-7
.include {trim}
vdd vdd 0 {{vdd}}
vrange range_in 0 {{vdd}}
vpd pd_in 0 dc 0
.func offset_code(b0, b1, b2, b3, b4, b5) {{(b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*(vdd - b5))/vdd}}
bhigh_code uh 0 v = offset_code(v(th0), v(th1), v(th2), v(th3), v(th4), v(th5))
blow_code ul 0 v = offset_code(v(tl0), v(tl1), v(tl2), v(tl3), v(tl4), v(tl5))
bout 0 out i = v(range_in) > 0.6 ? 5u/(scale_high*(0.6 + 0.0125*v(uh) + extra*(v(uh) > 39.5))) : 0.5u/(scale_low*(0.6 + 0.0125*v(ul)))
vm1 out 0 0
bcopy2 0 out2 i = i(vm1)
vm2 out2 0 0
bcopy3 0 out3 i = i(vm1)
vm3 out3 0 0
bcopy4 0 out4 i = i(vm1)
vm4 out4 0 0
.end
"""


def run_search(tmp_path, scale_high, scale_low, extra=0.0):
    deck = tmp_path / "part.sp"
    deck.write_text(PART.format(scale_high=scale_high, scale_low=scale_low, extra=extra, trim=BENCHES / "trim.spice"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M):
        figures[name] = float(value)
    return figures, result.stdout + result.stderr


def test_search_picks_the_nearest_code_in_each_range(tmp_path):
    figures, log = run_search(tmp_path, 0.81, 0.795)
    # 5 uA: 0.6 + 0.0125 u = 1/0.81 at u = 50.77, so code 19 and 5u/(0.81*1.2375)
    assert figures["trim_code_high"] == 19, log
    trimmed_high = 5e-6 / (0.81 * 1.2375)
    assert figures["trim_error_high_pct"] == pytest.approx((trimmed_high / 5e-6 - 1) * 100, abs=1e-4)
    # 0.5 uA against a tenth of the trimmed 5 uA current: u = 52.87, so code 21
    assert figures["trim_code_low"] == 21, log
    trimmed_low = 0.5e-6 / (0.795 * 1.2625)
    assert figures["trim_error_low_pct"] == pytest.approx((trimmed_low / (trimmed_high / 10) - 1) * 100, abs=1e-4)
    assert figures["trim_ratio"] == pytest.approx(trimmed_high / trimmed_low, rel=1e-6)


def test_search_reads_the_sign_bit_of_a_negative_code(tmp_path):
    # 1/1.25 = 0.8 = 0.6 + 0.0125 u at u = 16: code -16 in both ranges, residuals zero
    figures, log = run_search(tmp_path, 1.25, 1.25)
    assert figures["trim_code_high"] == -16, log
    assert figures["trim_code_low"] == -16, log
    assert figures["trim_error_high_pct"] == pytest.approx(0, abs=1e-6)


def test_steps_spans_and_end_ratios(tmp_path):
    figures, log = run_search(tmp_path, 1.0, 1.0)
    # a step is 1 - I(u + 1)/I(u) = 0.0125/(0.6 + 0.0125 (u + 1)), largest from the first code
    assert figures["step_largest_high_pct"] == pytest.approx(0.0125 / 0.6125 * 100, rel=1e-6), log
    assert figures["step_least_high_pct"] == pytest.approx(0.0125 / 1.3875 * 100, rel=1e-6)
    assert figures["span_least_high"] == pytest.approx(0.6, rel=1e-9)
    assert figures["span_most_high"] == pytest.approx(1.3875, rel=1e-9)
    assert figures["ratio_code_least"] == pytest.approx(10, rel=1e-9)
    assert figures["ratio_code_most"] == pytest.approx(10, rel=1e-9)


def test_a_planted_large_step_is_the_largest(tmp_path):
    # 0.05 more from u = 40: the step from code 7 to 8 is 1 - 1.0875/1.15
    figures, log = run_search(tmp_path, 1.0, 1.0, extra=0.05)
    assert figures["step_largest_high_pct"] == pytest.approx(0.0625 / 1.15 * 100, rel=1e-6), log
    assert figures["step_largest_low_pct"] == pytest.approx(0.0125 / 0.6125 * 100, rel=1e-6)


def test_a_part_without_current_gives_no_passing_residual(tmp_path):
    figures, log = run_search(tmp_path, 1e9, 1e9)
    assert abs(figures["trim_error_high_pct"]) > 99, log
