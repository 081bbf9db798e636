import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROLES = {
    "benches": {"bank_bench", "search_bench", "tile_bench", "ota_bench"},
    "readers": {"layout_reader", "layout", "placement", "trace", "ring_check", "order_check", "count_check",
                "bank_reader", "device_check", "area_report"},
    "studies": {"arrangement", "unit_mismatch", "leaf_char"},
}
SHARED = {"spice", "design_values", "spectrum", "loop", "loop_spice", "loop_doc", "leaf_values"}


def modules(folder):
    return {path.stem for path in folder.glob("*.py") if path.name != "__init__.py"}


def test_mocra_is_laid_out_by_role():
    assert modules(ROOT / "mocra") == SHARED
    for role, names in ROLES.items():
        assert (ROOT / "mocra" / role / "__init__.py").exists()
        assert modules(ROOT / "mocra" / role) == names


def test_every_python_m_command_names_a_module_that_exists():
    texts = [(ROOT / "Makefile").read_text(), (ROOT / "README.md").read_text()]
    texts += [path.read_text() for path in (ROOT / "signoff").glob("*.toml")]
    named = {name for text in texts for name in re.findall(r"-m (mocra(?:\.\w+)+)", text)}
    assert "mocra.benches.search_bench" in named and "mocra.readers.layout_reader" in named
    missing = [name for name in named if not (ROOT / Path(*name.split("."))).with_suffix(".py").exists()]
    assert missing == []
