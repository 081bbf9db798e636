import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VENV_PYTHON = "build/venv/bin/python"


def commands():
    found = []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        config = tomllib.loads(path.read_text())
        for kind in ("bench", "fault"):
            for entry in config.get(kind, []):
                if "command" in entry:
                    found.append((path.name, entry["command"]))
    return found


def test_every_python_command_of_signoff_runs_in_the_projects_environment():
    python = [(name, command) for name, command in commands() if re.match(r"\S*python", command)]
    assert python, "no python command found in signoff/"
    assert [(name, command) for name, command in python if not command.startswith(f"{VENV_PYTHON} -m ")] == []


def test_every_make_command_of_a_fault_uses_the_makefiles_python():
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(r"^PYTHON = \$\(VENV\)/bin/python$", makefile, re.MULTILINE)
    assert re.search(r"^VENV = build/venv$", makefile, re.MULTILINE)
    for name, command in commands():
        if command.startswith("make "):
            target = command.split()[-1]
            recipe = re.search(rf"^{re.escape(target)}:.*\n((?:\t.*\n)+)", makefile, re.MULTILINE)
            assert recipe and "$(PYTHON)" in recipe.group(1), (name, target)


def test_the_signoff_target_sets_up_the_environment_first():
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(r"^signoff: requirements build$", makefile, re.MULTILINE)
