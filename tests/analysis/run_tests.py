#!/usr/bin/env python3
#------------------------------------------------------------------------------
# run_tests.py  runs the analysis tests, one PASS or FAIL line each
#------------------------------------------------------------------------------

import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.normpath(os.path.join(here, "..", "..", "bench")))


class LineResult(unittest.TextTestResult):
    def addSuccess(self, test):
        super().addSuccess(test)
        print("PASS %s" % test.id())

    def addFailure(self, test, err):
        super().addFailure(test, err)
        print("FAIL %s" % test.id())

    def addError(self, test, err):
        super().addError(test, err)
        print("FAIL %s (error)" % test.id())

    def addSkip(self, test, reason):
        super().addSkip(test, reason)
        print("FAIL %s (skipped: %s)" % (test.id(), reason))


def main():
    suite = unittest.defaultTestLoader.discover(here, pattern="test_*.py", top_level_dir=here)
    if suite.countTestCases() == 0:
        print("FAIL no analysis tests found")
        return 1
    stream = open(os.devnull, "w")
    result = unittest.TextTestRunner(stream=stream, resultclass=LineResult, verbosity=0).run(suite)
    for test, trace in result.failures + result.errors:
        sys.stderr.write("%s\n%s\n" % (test.id(), trace))
    return 0 if result.wasSuccessful() and not result.skipped else 1


if __name__ == "__main__":
    sys.exit(main())
