import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import amp_local  # noqa: E402

AMP = """* cells
.subckt kr_amp vdd gnd out
+ g_nsf g_psf
xmnsf dn g_nsf out gnd sg13_hv_nmos w=300u l=0.45u ng=30
xmpsf dp g_psf out out sg13_hv_pmos w=400u l=0.45u ng=40
xload dn dp rppd w=1u l=10u
.ends kr_amp
"""


def write_case(folder, loop, vset, current, gain, poles=(1e6,), count=40):
    (folder / loop).mkdir(exist_ok=True)
    lines = []
    for index in range(count):
        f = 1e5 * 10 ** (index / 8)
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * f / pole
        lines.append(f"{f:.6e} {value.real:.6e} {value.imag:.6e}")
    (folder / loop / f"local_{vset:g}_{current:g}.txt").write_text("\n".join(lines) + "\n")


def test_split_takes_both_drains_out():
    text = amp_local.split_amp(AMP)
    assert ".subckt kr_amp_open vdd gnd out g_nsf g_psf nsf_drain dn psf_drain dp" in text
    assert "xmnsf nsf_drain g_nsf out gnd" in text
    assert "xmpsf psf_drain g_psf out out" in text
    assert "xload dn dp" in text
    assert ".ends kr_amp_open" in text


def test_split_needs_each_follower_once():
    with pytest.raises(amp_local.LocalError):
        amp_local.split_amp(AMP.replace("xmpsf dp", "xmpsf_unit dp"))
    with pytest.raises(amp_local.LocalError):
        amp_local.split_amp(AMP.replace(".subckt kr_amp ", ".subckt kr_other "))


def test_margins_known_answer(tmp_path):
    write_case(tmp_path, "mnsf", 0.5, -40, 100)
    write_case(tmp_path, "mnsf", 1.2, 92, 1000, poles=(1e6, 100e6))
    figures = amp_local.margins(tmp_path, "mnsf", {(0.5, -40): (0.5, 0.5), (1.2, 92): (1.2, 1.2)})
    assert figures["pm_deg_mnsf_v5_sink40"] == pytest.approx(90.6, abs=1.0)
    # 1000 / ((1 + jf/1 MHz)(1 + jf/100 MHz)) crosses 1 at 308 MHz with 18.0 deg
    assert figures["pm_deg_mnsf_v12_source92"] == pytest.approx(18.0, abs=1.0)
    assert figures["fc_mhz_mnsf_v12_source92"] == pytest.approx(308, rel=0.03)
    summary = amp_local.summary(figures, 2)
    assert summary["local_pm_deg"] == figures["pm_deg_mnsf_v12_source92"]


def test_summary_picks_the_worse_loop_in_both_orders():
    for worse, better in (("mnsf", "mpsf"), ("mpsf", "mnsf")):
        figures = {f"pm_deg_{worse}_v12_source0": 40.0, f"pm_deg_{better}_v12_source0": 60.0}
        assert amp_local.summary(figures, 2)["local_pm_deg"] == 40.0


def test_summary_refuses_missing_cases():
    with pytest.raises(amp_local.LocalError):
        amp_local.summary({"pm_deg_mnsf_v5_sink40": 60.0}, 2)
    with pytest.raises(amp_local.LocalError):
        amp_local.summary({"peak_gain_mnsf_v5_sink40": 0.5}, 1)


def test_a_case_below_unity_gain_prints_its_peak(tmp_path):
    write_case(tmp_path, "mpsf", 1.2, 0, 0.4)
    write_case(tmp_path, "mpsf", 1.5, 0, 100)
    figures = amp_local.margins(tmp_path, "mpsf", {(1.2, 0): (1.2, 1.2), (1.5, 0): (1.5, 1.5)})
    assert figures["peak_gain_mpsf_v12_source0"] == pytest.approx(0.4, rel=0.01)
    summary = amp_local.summary(figures, 2)
    assert summary["local_cases"] == 2
    assert summary["local_pm_deg"] == figures["pm_deg_mpsf_v15_source0"]


def test_margins_refuse_an_output_off_its_set_point(tmp_path):
    write_case(tmp_path, "mpsf", 2.3, 92, 100)
    with pytest.raises(amp_local.LocalError):
        amp_local.margins(tmp_path, "mpsf", {(2.3, 92): (2.3, 1.0)})


def test_margins_refuse_a_missing_or_garbled_case(tmp_path):
    with pytest.raises(Exception):
        amp_local.margins(tmp_path, "mnsf", {(0.5, -40): (0.5, 0.5)})
    (tmp_path / "mnsf").mkdir()
    (tmp_path / "mnsf" / "local_0.5_-40.txt").write_text("1e5 3 nan-ish\n" * 20)
    with pytest.raises(amp_local.LocalError):
        amp_local.margins(tmp_path, "mnsf", {(0.5, -40): (0.5, 0.5)})


def test_operating_points_refuse_an_unparsed_line():
    with pytest.raises(amp_local.LocalError):
        amp_local.read_operating_points("operating_point 0.5 -40 0.5\n")
