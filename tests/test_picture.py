# Layout picture
from pathlib import Path

from ennet import picture

ROOT = Path(__file__).resolve().parents[1]


def test_missing_layout_fails(tmp_path, capsys):
    output = tmp_path / "picture.png"
    status = picture.main(["--gds", str(tmp_path / "khn_biquad.gds"), "--output", str(output)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert f"no layout at {tmp_path / 'khn_biquad.gds'}" in printed
    assert not output.exists()


def test_missing_layer_properties_fail(tmp_path, capsys):
    gds = tmp_path / "khn_biquad.gds"
    gds.write_bytes(b"")
    status = picture.main(["--gds", str(gds), "--lyp", str(tmp_path / "nokit.lyp"),
                           "--output", str(tmp_path / "picture.png")])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "no layer properties file at" in printed


def test_kit_layer_properties_are_found():
    assert picture.layer_properties().is_file()
