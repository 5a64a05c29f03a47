import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("make_vce", ROOT / "tools" / "make_vce.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_vce_includes_match_the_circuit():
    save, largest = load_generator().render()
    assert (ROOT / "benches" / "vce_save.inc").read_text() == save
    assert (ROOT / "benches" / "vce_max.inc").read_text() == largest


def test_every_npn_pair_is_probed():
    generator = load_generator()
    found = generator.pairs(generator.subcircuits(ROOT / "circuit"))
    instances = sum(line.split("$")[0].split()[5].lower() == "npn13g2" for path in (ROOT / "circuit").glob("*.spice")
                    for line in path.read_text().split("\n") if line[:1] in "Xx" and len(line.split()) >= 6)
    assert instances > len(found) > 30
    assert ("xdut.hp", "xdut.stp") in found
    assert ("xdut.xcore.rp", "xdut.hp") in found
