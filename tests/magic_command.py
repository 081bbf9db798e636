import os


def magic():
    """The Magic command line of tests/run.sh, or the kit's own when run alone."""
    command = os.environ.get("MAGIC")
    if command:
        return command
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set to start Magic"
    return f"magic -dnull -noconsole -rcfile {root}/sky130A/libs.tech/magic/sky130A.magicrc"
