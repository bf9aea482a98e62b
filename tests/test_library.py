"""Sign-off set tests."""

import tomllib
from pathlib import Path

from gunlay.backend import GdstkBackend
from gunlay.build import build

ROOT = Path(__file__).resolve().parent.parent


def test_signoff_lists_every_built_cell(tmp_path):
    names = build(tmp_path, GdstkBackend())
    configuration = tomllib.loads((ROOT / "signoff" / "gunlay.toml").read_text())
    print(f"{len(names)} cells built, checked against signoff/gunlay.toml", flush=True)
    assert sorted(configuration["library"]["cells"]) == sorted(names)
    for name in names:
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert f".subckt {name} " in (tmp_path / "spice" / f"{name}.spice").read_text()
