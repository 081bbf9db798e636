#!/usr/bin/env bash
# Runs the Tcl tests inside Magic, then the Python tests, and ends with one "N passed, N failed" line.
set -u
cd "$(dirname "$0")/.."
out=build/tests
mkdir -p "$out"
rm -f "$out/result" "$out/pytest.xml"
passed=0
failed=0

# TCL
$MAGIC tests/tcl/all.tcl < /dev/null > "$out/tcl.log" 2>&1
code=$?
grep -E '^(== |==== |---- |.*could not run|Test file error|[0-9]+ passed, [0-9]+ failed)' "$out/tcl.log"
if [ -r "$out/result" ] && read -r tcl_passed tcl_failed < "$out/result"; then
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
"$PYTHON" -m pytest -q -p no:cacheprovider tests --junitxml="$out/pytest.xml"
code=$?
if [ "$code" -eq 5 ]; then
    echo "python: no tests collected"
elif [ -r "$out/pytest.xml" ]; then
    read -r py_passed py_failed < <("$PYTHON" - "$out/pytest.xml" <<'PY'
import sys
import xml.etree.ElementTree as tree
root = tree.parse(sys.argv[1]).getroot()
suites = [root] if root.tag == "testsuite" else root.findall("testsuite")
total = sum(int(s.get("tests", 0)) for s in suites)
bad = sum(int(s.get("failures", 0)) + int(s.get("errors", 0)) + int(s.get("skipped", 0)) for s in suites)
print(total - bad, bad)
PY
)
    passed=$((passed + py_passed))
    failed=$((failed + py_failed))
    if [ "$code" -ne 0 ] && [ "$py_failed" -eq 0 ]; then
        echo "python: pytest exited with $code"
        failed=$((failed + 1))
    fi
else
    echo "python: pytest left no report (exit $code)"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed" | tee "$out/summary"
[ "$failed" -eq 0 ]
