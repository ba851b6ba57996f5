#!/bin/sh
# stands in for the venv's python in tests of the make targets
echo "$*" >> "$FAKE_CALLS"
case "$2 $3" in
    "iptherm.cli characterize") exit "${FAKE_CHARACTERIZE_STATUS:-0}" ;;
    "iptherm.cli device") exit "${FAKE_DEVICE_STATUS:-0}" ;;
    "iptherm.cli crossover") exit "${FAKE_CROSSOVER_STATUS:-0}" ;;
    "iptherm.cli analytic") exit "${FAKE_ANALYTIC_STATUS:-0}" ;;
    "iptherm.cli kfactor") exit "${FAKE_KFACTOR_STATUS:-0}" ;;
    "iptherm.cli replay") exit "${FAKE_REPLAY_STATUS:-0}" ;;
    "iptherm.crossreport "*) exit "${FAKE_REPORT_STATUS:-0}" ;;
    "iptherm.anreport "*) exit "${FAKE_REPORT_STATUS:-0}" ;;
    "iptherm.pending "*) exit "${FAKE_PENDING_STATUS:-0}" ;;
    "iptherm.timing "*) exit "${FAKE_TIMING_STATUS:-0}" ;;
esac
exit 99
