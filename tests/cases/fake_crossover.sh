#!/bin/sh
# stands in for the venv's python in tests of the crossover-report target
echo "$*" >> "$FAKE_CALLS"
case "$2 $3" in
    "iptherm.cli crossover") exit "${FAKE_CROSSOVER_STATUS:-0}" ;;
    "iptherm.crossreport "*) exit "${FAKE_REPORT_STATUS:-0}" ;;
esac
exit 99
