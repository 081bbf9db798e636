#!/usr/bin/env bash
# Runs the Tcl tests inside Magic, then the Python tests, and ends with one "N passed, N failed" line.
set -u
cd "$(dirname "$0")/.."
out=build/tests
rm -rf "$out"
mkdir -p "$out"
passed=0
failed=0
misses=0

# TCL
$MAGIC tests/tcl/all.tcl < /dev/null > "$out/tcl.log" 2>&1
code=$?
grep -E '^(== |==== |---- |.*could not run|.*results missing|Test file error|[0-9]+ passed, [0-9]+ failed)' "$out/tcl.log"
if [ -r "$out/result" ] && grep -qxE '[0-9]+ [0-9]+' "$out/result" && read -r tcl_passed tcl_failed < "$out/result"; then
    passed=$((passed + tcl_passed))
    failed=$((failed + tcl_failed))
else
    echo "tcl: the runner left no result, see $out/tcl.log"
    failed=$((failed + 1))
fi
if [ "$code" -ne 0 ]; then
    echo "tcl: Magic exited with $code"
    failed=$((failed + 1))
fi

# PYTHON
# A strict expected failure is a listed miss when tests/misses.md names it, and a
# failure when it is not named there. Any other skip is a failure.
"$PYTHON" -m pytest -q -p no:cacheprovider tests --junitxml="$out/pytest.xml"
code=$?
if [ "$code" -eq 5 ]; then
    echo "python: pytest collected no test"
    failed=$((failed + 1))
elif [ -r "$out/pytest.xml" ]; then
    if counts=$("$PYTHON" - "$out/pytest.xml" tests/misses.md <<'PY'
import re
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

root = tree.parse(sys.argv[1]).getroot()
listed = Path(sys.argv[2]).read_text() if Path(sys.argv[2]).exists() else ""
passed = failed = misses = 0
for case in root.iter("testcase"):
    kinds = {child.tag: child for child in case}
    skipped = kinds.get("skipped")
    if "failure" in kinds or "error" in kinds:
        failed += 1
    elif skipped is not None and skipped.get("type") == "pytest.xfail":
        name = case.get("name").split("[")[0]
        if re.search(r"\b" + re.escape(name) + r"\b", listed):
            misses += 1
        else:
            print(f"python: {name} is an expected failure that tests/misses.md does not name", file=sys.stderr)
            failed += 1
    elif skipped is not None:
        print(f"python: {case.get('name')} was skipped: {skipped.get('message')}", file=sys.stderr)
        failed += 1
    else:
        passed += 1
print(passed, failed, misses)
PY
); then
        read -r py_passed py_failed py_misses <<< "$counts"
        passed=$((passed + py_passed))
        failed=$((failed + py_failed))
        misses=$((misses + py_misses))
        if [ "$code" -ne 0 ] && [ "$py_failed" -eq 0 ]; then
            echo "python: pytest exited with $code"
            failed=$((failed + 1))
        fi
    else
        echo "python: the pytest report could not be read"
        failed=$((failed + 1))
    fi
else
    echo "python: pytest left no report (exit $code)"
    failed=$((failed + 1))
fi

if [ "$misses" -gt 0 ]; then
    echo "$misses listed misses, expected failures named in tests/misses.md"
fi
echo "$passed passed, $failed failed" | tee "$out/summary"
[ "$failed" -eq 0 ]
