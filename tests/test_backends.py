"""Backend agreement tests."""

import sys

import pytest

from gunlay import transistor
from gunlay.backend import GdsfactoryBackend, GdstkBackend, get_backend
from gunlay.library import GENERATORS

from layout_compare import labels, xor_differences


CELLS = [(generator, parameters) for generator, sizes in GENERATORS for parameters in sizes]


def short(value):
    if isinstance(value, tuple) and value and isinstance(value[0], tuple):
        return f"{len(value)}x{len(value[0])}"
    return str(value)


def cell_id(entry):
    generator, parameters = entry
    return "-".join([generator.__name__] + [short(value) for value in parameters.values()])


@pytest.mark.parametrize("entry", CELLS, ids=[cell_id(entry) for entry in CELLS])
def test_backends_draw_the_same_cell(entry, tmp_path):
    generator, parameters = entry
    paths = []
    for backend in (GdsfactoryBackend(), GdstkBackend()):
        cell = generator(**parameters, backend=backend)
        path = tmp_path / f"{backend.name}.gds"
        cell.drawing.write(path)
        paths.append(path)
    print(f"xor of {cell.name}: gdsfactory against gdstk", flush=True)
    assert xor_differences(*paths) == {}
    assert labels(paths[0]) == labels(paths[1])
    assert len(labels(paths[0])) == len(cell.drawing.ports) + ("marker" in cell.drawing.shapes)


def test_xor_sees_one_extra_shape(tmp_path):
    paths = []
    for backend, extra in ((GdsfactoryBackend(), False), (GdstkBackend(), True)):
        cell = transistor("nfet_01v8", 0.42, 0.15, backend=backend)
        if extra:
            cell.drawing.rect("met2", (0, 0, 140, 140))
        path = tmp_path / f"{backend.name}.gds"
        cell.drawing.write(path)
        paths.append(path)
    print("xor of a pair that differs by one met2 square", flush=True)
    assert xor_differences(*paths) == {(69, 20): 140 * 140}


def test_environment_forces_gdstk(monkeypatch):
    monkeypatch.setenv("GUNLAY_BACKEND", "gdstk")
    assert get_backend().name == "gdstk"


def test_gdstk_without_gdsfactory(monkeypatch):
    monkeypatch.delenv("GUNLAY_BACKEND", raising=False)
    monkeypatch.setitem(sys.modules, "gdsfactory", None)
    assert get_backend().name == "gdstk"


def test_unknown_backend_is_refused(monkeypatch):
    monkeypatch.setenv("GUNLAY_BACKEND", "nobackend")
    with pytest.raises(ValueError, match="backend"):
        get_backend()
