#!/bin/sh
#------------------------------------------------------------------------------
# run_tool_tests.sh  runs the tool tests and totals their results
#------------------------------------------------------------------------------

# Every argument is one test command. A command that exits non-zero without a
# FAIL line, or prints no result at all, counts as one failure.

passed=0
failed=0
log=$(mktemp)

for command in "$@"; do
    sh -c "$command" >"$log" 2>&1
    status=$?
    grep -v -E '^[0-9]+ passed, [0-9]+ failed$' "$log"

    pass=$(grep -c '^PASS' "$log")
    fail=$(grep -c '^FAIL' "$log")
    if [ "$fail" -eq 0 ] && [ "$status" -ne 0 ]; then
        echo "FAIL $command exited with status $status"
        fail=1
    elif [ "$fail" -eq 0 ] && [ "$pass" -eq 0 ]; then
        echo "FAIL $command gave no results"
        fail=1
    fi

    passed=$((passed + pass))
    failed=$((failed + fail))
done

rm -f "$log"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
