#!/usr/bin/env bash
set -euo pipefail

work=$(realpath -m "${1:?usage: flow/run_flow.sh WORK_HOME [THREADS]}")
threads=${2:-2}
here=$(cd "$(dirname "$0")" && pwd)
openroad=$(command -v openroad) || { echo "openroad is not on PATH" >&2; exit 1; }
yosys=$(command -v yosys) || { echo "yosys is not on PATH" >&2; exit 1; }

# Make runs in the work folder, because the final extraction writes a scratch file where it starts
mkdir -p "$work"
cd "$work"
make --file="${FLOW_HOME:?FLOW_HOME is not set}/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES="$threads" OPENROAD_EXE="$openroad" YOSYS_EXE="$yosys" finish
