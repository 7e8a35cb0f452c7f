#!/usr/bin/env bash
# usage: flow/run.sh [run folder], default $SIGNOFF_DIR
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
run_dir=${1:-${SIGNOFF_DIR:-}}
[ -n "$run_dir" ] || { echo "run.sh: give a run folder or set SIGNOFF_DIR" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: FLOW_HOME holds no ORFS flow" >&2; exit 1; }
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)

# results, logs, reports and objects all go under the run folder
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$run_dir" FLOW_VARIANT=base \
    "${@:2}"
