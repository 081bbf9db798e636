# Listed misses

A test case that fails on the current design stays in the suite as a strict expected failure (pytest `xfail(strict=True)`) and is named here with its reason. tests/run.sh counts such a case as a miss only when this file names its test function, and as a failure when it is not named or when it starts to pass.

| test | reason |
| --- | --- |

There are no listed misses at present.
