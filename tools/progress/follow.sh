#!/usr/bin/env bash
#------------------------------------------------------------------------------
# follow.sh  run a bench and print its progress lines
#------------------------------------------------------------------------------
# usage: follow.sh FOLDER -- COMMAND...
# Prints each "progress: " line that a log under FOLDER gains while COMMAND
# runs, so a bench that signoff runs for many minutes is not silent. Only logs
# written after the start count, because signoff empties its folders only as
# each run begins.

set -uo pipefail

folder=${1:?usage: follow.sh FOLDER -- COMMAND...}
shift
[[ ${1:-} == -- ]] && shift
(( $# > 0 )) || { echo "follow.sh: no command" >&2; exit 2; }

stamp=$(mktemp)
trap 'rm -f "$stamp"' EXIT
declare -A shown

show() {
    local log count old
    [[ -d $folder ]] || return 0
    while IFS= read -r log; do
        count=$(grep -c '^progress: ' "$log" 2>/dev/null) || count=0
        old=${shown[$log]:-0}
        if (( count > old )); then
            grep '^progress: ' "$log" | tail -n +"$(( old + 1 ))" | head -n "$(( count - old ))" | sed 's/^progress: //'
            shown[$log]=$count
        fi
    done < <(find "$folder" -type f -name '*.log' -newer "$stamp" 2>/dev/null | sort)
}

"$@" &
pid=$!

# polled display only; the bench's own limits are counts
while kill -0 "$pid" 2>/dev/null; do
    show
    sleep 5
done

wait "$pid"
status=$?
show
exit "$status"
