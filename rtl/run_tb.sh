#!/usr/bin/env bash
# Builds and runs the calibration logic testbench in the run folder
set -euo pipefail

rtl_dir="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"

# signoff gives each run its own folder
cd "${SIGNOFF_DIR:-.}"

iverilog -g2012 -Wall -o tb_iroboost_cal.vvp \
    "$rtl_dir/iroboost_cal.sv" "$rtl_dir/tb_iroboost_cal.sv"

# Keep the log even when the bench itself fails
status=0
vvp -n tb_iroboost_cal.vvp > tb_iroboost_cal.log 2>&1 || status=$?
cat tb_iroboost_cal.log

result="$(grep -E '^failures = [0-9]+$' tb_iroboost_cal.log | tail -n 1 || true)"
if [[ -z "$result" ]]; then
    echo "run_tb.sh: no 'failures = N' line in the bench output (vvp status $status)" >&2
    exit 1
fi

# A bench that counted its failures has run: the count is the figure, and
# signoff judges it. Only a bench that could not count fails here.
if [[ "$status" -ne 0 && "$result" == "failures = 0" ]]; then
    echo "run_tb.sh: vvp exited with status $status after reporting no failures" >&2
    exit "$status"
fi
