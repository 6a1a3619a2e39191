#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_DIR" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work_dir=$(cd "$1" && pwd)

# ORFS writes results, logs, reports and objects under WORK_HOME
make -C "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work_dir" \
  NUM_CORES=3 \
  finish
