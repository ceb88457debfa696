import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "extract_kr_amp.py"
CASES = ROOT / "tests" / "cases"


def run(tmp_path, magic=CASES / "extract_magic.spice", schematic=CASES / "extract_schematic.spice",
        source="--magic-netlist"):
    output = tmp_path / "kr_amp.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), source, str(magic), "--schematic",
                             str(schematic), "--output", str(output)], capture_output=True, text=True)
    lines = output.read_text().splitlines() if output.exists() else None
    return result, lines


def broken(tmp_path, old, new, case="extract_magic.spice"):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def split_capacitor(tmp_path, plates):
    schematic = broken(tmp_path, "cap_cmim w=10u l=10u", "cap_cmim w=10u l=5u m=2",
                       case="extract_schematic.spice")
    drawn = "".join(f"X9{k} a_500_600# gnd cap_cmim l=5u w=10u\n" for k in range(plates))
    magic = broken(tmp_path, "X9 a_500_600# gnd cap_cmim l=10u w=10u\n", drawn)
    return run(tmp_path, magic=magic, schematic=schematic)


def test_fingers_merge_under_schematic_names(tmp_path):
    result, lines = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert lines[0] == ".subckt kr_amp vdd gnd in out"
    assert ("xmp out in vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.76u "
            "ps=41.36u pre_layout=0") in lines
    assert ("xmn out in gnd gnd sg13_hv_nmos w=30u l=0.45u ng=3 ad=5.7p as=8.7p pd=31.14u "
            "ps=51.74u pre_layout=0") in lines
    assert any(line.startswith("xmnb bias bias gnd gnd sg13_hv_nmos w=10u l=1u ng=1 ") for line in lines)
    assert "xr_1 out xr_1 gnd rppd w=1u l=20u" in lines
    assert "xr_2 xr_1 fbk gnd rppd w=1u l=20u" in lines
    assert "xc fbk gnd cap_cmim w=10u l=10u" in lines
    assert lines[-1] == ".ends kr_amp"


def test_floating_body_is_folded_into_its_neighbours(tmp_path):
    result, lines = run(tmp_path)
    assert result.returncode == 0, result.stderr
    capacitors = {tuple(sorted(line.split()[1:3])): float(line.split()[3].rstrip("f"))
                  for line in lines if line.startswith("cw")}
    assert len(capacitors) == 6
    assert capacitors[("in", "out")] == 1.5
    assert abs(capacitors[("gnd", "out")] - 0.4) < 1e-9
    assert abs(capacitors[("out", "xr_1")] - 0.05) < 1e-9
    assert not any(name.startswith("a_") for pair in capacitors for name in pair)


def test_parallel_plates_merge_into_one_capacitor(tmp_path):
    result, lines = split_capacitor(tmp_path, 2)
    assert result.returncode == 0, result.stderr
    assert "xc fbk gnd cap_cmim w=10u l=5u m=2" in lines


def test_missing_plate_stops(tmp_path):
    result, lines = split_capacitor(tmp_path, 1)
    assert result.returncode == 1
    assert "xc" in result.stderr
    assert lines is None


def test_finger_on_a_wrong_net_stops(tmp_path):
    magic = broken(tmp_path, "X3 gnd in out gnd", "X3 gnd in a_100_200# gnd")
    result, lines = run(tmp_path, magic=magic)
    assert result.returncode == 1
    assert "xmn" in result.stderr
    assert lines is None


def test_finger_of_a_wrong_width_stops(tmp_path):
    magic = broken(tmp_path, "w=10u l=0.45u\nX3", "w=5u l=0.45u\nX3")
    result, lines = run(tmp_path, magic=magic)
    assert result.returncode == 1
    assert "xmn" in result.stderr
    assert lines is None


def test_missing_netlist_fails(tmp_path):
    result, lines = run(tmp_path, magic=tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "absent.spice" in result.stderr
    assert lines is None


def test_missing_layout_fails(tmp_path):
    result, lines = run(tmp_path, magic=tmp_path / "absent.gds", source="--gds")
    assert result.returncode == 1
    assert "absent.gds" in result.stderr
    assert lines is None
