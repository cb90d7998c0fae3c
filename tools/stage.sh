#!/usr/bin/env bash
# ============================================================================
# stage.sh: run one CI stage and print its time against its budget
# ============================================================================
set -u
name=$1 budget_min=$2
shift 2
start=$(date +%s)
"$@"
status=$?
seconds=$(( $(date +%s) - start ))
printf 'stage %-28s %5d s of %5d s budget%s\n' "$name" "$seconds" "$(( budget_min * 60 ))" \
  "$([ "$seconds" -gt $(( budget_min * 60 )) ] && echo '  OVER BUDGET')"
exit $status
