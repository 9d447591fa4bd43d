"""ngspice raw file reader tests."""

import shutil
import subprocess

import pytest

from rawcase import write_raw
from trowelsize import rawfile

VECTORS = {"time": [0.0, 1e-9, 2e-9], "v(a)": [0.0, 1.5, 3.0], "i(vdd)": [-1e-3, -2e-3, -1e-3]}


def test_reads_vectors_by_name(tmp_path):
    waves = rawfile.read(write_raw(tmp_path / "case.raw", VECTORS))
    print(f"read {waves.plot}: {waves.names}, {waves.points} points")
    assert waves.names == ["time", "v(a)", "i(vdd)"]
    assert waves["V(A)"] == [0.0, 1.5, 3.0]
    assert waves["i(vdd)"][1] == -2e-3
    assert "v(a)" in waves and "v(b)" not in waves


@pytest.mark.parametrize(
    "change, words",
    [
        ({"cut": 8}, "bytes of data"),
        ({"flags": "complex"}, "complex"),
        ({"points": 0}, "0 points"),
    ],
)
def test_refuses_broken_files(tmp_path, change, words):
    path = write_raw(tmp_path / "case.raw", VECTORS, **change)
    with pytest.raises(rawfile.RawError) as caught:
        rawfile.read(path)
    print(f"refused: {caught.value}")
    assert words in str(caught.value)


def test_refuses_missing_and_text_files(tmp_path):
    for path, text in ((tmp_path / "none.raw", None), (tmp_path / "ascii.raw", "Title: x\nValues:\n0 0\n")):
        if text is not None:
            path.write_text(text)
        with pytest.raises(rawfile.RawError) as caught:
            rawfile.read(path)
        print(f"{path.name} refused: {caught.value}")


def test_refuses_a_missing_vector_and_a_value_that_is_not_finite(tmp_path):
    waves = rawfile.read(write_raw(tmp_path / "case.raw", VECTORS))
    with pytest.raises(rawfile.RawError):
        waves["v(b)"]
    broken = dict(VECTORS, **{"v(a)": [0.0, float("nan"), 3.0]})
    with pytest.raises(rawfile.RawError) as caught:
        rawfile.read(write_raw(tmp_path / "nan.raw", broken))
    print(f"refused: {caught.value}")


def test_reads_what_ngspice_writes(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "ramp.sp"
    deck.write_text("* ramp\nv1 a 0 pwl(0 0 1n 2)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p 1n\nwrite ramp.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    waves = rawfile.read(tmp_path / "ramp.raw")
    print(f"ngspice wrote {waves.names} over {waves.points} points")
    assert waves["time"][0] == 0.0
    assert waves["v(a)"][-1] == pytest.approx(2.0)
    assert max(waves["v(b)"]) < 2.0
